module trecs_probe (A, Y);
    input A;
    output Y;
    wire n;
    wire N;

    trecs_inv_1 first (.A(A), .Y(n));
    trecs_inv_1 second (.A(n), .Y(N));
    trecs_inv_1 third (.A(N), .Y(Y));
endmodule
