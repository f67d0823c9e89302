module trecs_probe (A, Y);
    input [1:0] A;
    output Y;
    trecs_inv_1 invert (.A(A), .Y(Y));
endmodule
