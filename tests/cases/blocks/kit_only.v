module kit_only (A, Y);
    input A;
    output Y;
    sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y));
endmodule
