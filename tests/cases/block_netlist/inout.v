module trecs_probe (A, Y, Z);
    input A;
    output Y;
    inout Z;
    trecs_inv_1 invert (.A(A), .Y(Y));
endmodule
