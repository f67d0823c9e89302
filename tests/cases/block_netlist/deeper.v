module trecs_probe_deeper (A, CI, CO);
    input [1:0] A;
    input CI;
    output CO;
    wire carry_in_n, carry_in, co_n;

    trecs_inv_1 first (.A(CI), .Y(carry_in_n));
    trecs_inv_1 second (.A(carry_in_n), .Y(carry_in));
    trecs_probe_outer chain (.A(A), .CI(carry_in), .CO(co_n));
    trecs_inv_1 last (.A(co_n), .Y(CO));
endmodule
