module trecs_inc4_rivals (A, B, CI, S_mirror, CO_mirror);
    input  [3:0] A;
    input  [3:0] B;
    input  CI;
    output [3:0] S_mirror;
    output CO_mirror;

    trecs_inc4_mirror mirror (.A(A), .B(B), .CI(CI), .S(S_mirror), .CO(CO_mirror));
endmodule
