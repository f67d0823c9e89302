module trecs_probe_clash (A, C, Y);
    input A;
    input C;
    output Y;
    wire n;

    trecs_probe_inner low (.A(A), .C(C), .Y(n));
    trecs_inv_1 low_first (.A(n), .Y(Y));
endmodule
