module trecs_probe (A, VPWR, Y);
    input A;
    input VPWR;
    output Y;
    trecs_inv_1 invert (.A(A), .Y(Y));
endmodule
