module trecs_inv_1 (A, Y);
    input A;
    output Y;

    trecs_maj3i_1 carry (.A(A), .B(A), .C(A), .Y(Y));
endmodule
