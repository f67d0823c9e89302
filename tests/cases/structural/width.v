module trecs_probe_width (A, C, Y);
    input [1:0] A;
    input C;
    output Y;

    trecs_probe_inner low (.A(A), .C(C), .Y(Y));
endmodule
