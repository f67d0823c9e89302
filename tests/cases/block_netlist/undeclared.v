module trecs_probe (A, Y);
    input A;
    output Y;
    trecs_inv_1 invert (.A(A), .Y(n));
    trecs_inv_1 again (.A(n), .Y(Y));
endmodule
