module trecs_probe_loop (A, Y);
    input A;
    output Y;
    wire n;

    trecs_inv_1 invert (.A(A), .Y(n));
    trecs_probe_loop again (.A(n), .Y(Y));
endmodule
