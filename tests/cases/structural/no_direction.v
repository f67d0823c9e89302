module trecs_probe (A, Y);
    input A;
    trecs_inv_1 invert (.A(A), .Y(Y));
endmodule
