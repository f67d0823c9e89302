module trecs_probe (A, Y, Z);
    input A;
    output Y;
    output Z;
    assign Z = 1'b0;
    trecs_inv_1 invert (.A(A), .Y(Y));
endmodule
