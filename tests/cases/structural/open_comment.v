module trecs_probe (A, Y);
    input A;
    output Y;
    /* an inverter
    trecs_inv_1 invert (.A(A), .Y(Y));
endmodule
