module trecs_probe_no_port (A, C, Y);
    input A;
    input C;
    output Y;

    trecs_probe_inner low (.A(A), .C(C), .Y(Y), .Z(A));
endmodule
