module inputs_only (A, B);
    input A;
    input B;
    wire unused;
    trecs_inv_1 invert (.A(A), .Y(unused));
endmodule
