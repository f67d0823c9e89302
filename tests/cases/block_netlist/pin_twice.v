module trecs_probe (A, B, Y);
    input A;
    input B;
    output Y;
    trecs_inv_1 invert (.A(A), .Y(Y), .A(B));
endmodule
