module trecs_probe_open (A, Y);
    input A;
    output Y;

    trecs_probe_inner low (.A(A), .C(), .Y(Y));
endmodule
