module trecs_probe (A, Y);
    input A;
    output Y;
    wire spare_Y;
    trecs_inv_1 invert (.A(A), .Y(spare_Y));
    trecs_inv_1 buffer (.A(spare_Y), .Y(Y));
    trecs_inv_1 spare (.A(A), .Y());
endmodule
