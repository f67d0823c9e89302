module trecs_probe (A, Y);
    input A;
    output Y;
    trecs_inv_1 invert (.Y(Y));
endmodule
