module trecs_probe (A, Y);
    input A;
    output Y;
    wire n;
    trecs_inv_1 invert (.A(A), .Y(n));
    trecs_inv_1 invert (.A(n), .Y(Y));
endmodule
