module trecs_probe (A, Y);
    input A;
    output Y;
    sky130_fd_sc_hd__buf_1 drive (.A(A), .X(Y));
endmodule
