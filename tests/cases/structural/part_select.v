module trecs_probe (A, Y);
    input A;
    output Y;
    wire [1:0] n;
    trecs_inv_1 invert (.A(n[1:0]), .Y(Y));
endmodule
