module trecs_probe_inner (A, C, Y);
    input A;
    input C;
    output Y;
    wire n;

    trecs_inv_1 first (.A(A), .Y(n));
    trecs_maj3i_1 carry (.A(n), .B(A), .C(C), .Y(Y));
    trecs_inv_1 spare (.A(C), .Y());
endmodule

module trecs_probe_outer (A, CI, CO);
    input [1:0] A;
    input CI;
    output CO;
    wire [1:0] carry;

    trecs_probe_inner low (.A(A[0]), .C(CI), .Y(carry[0]));
    trecs_probe_inner high (.A(A[1]), .C(carry[0]), .Y(CO));
    trecs_probe_inner open (.A(A[1]), .C(CI));
endmodule
