module trecs_probe (A, Y);
    input A;
    output Y;
    wire n;
    assign n = ~A;
    trecs_inv_1 invert (.A(n), .Y(Y));
endmodule
