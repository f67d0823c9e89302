// two cells, a bus and an escaped name
module trecs_probe (A, C, Y);
    input [1:0] A;
    input C;
    output Y;
    wire \a0_n ;

    /* the inverted bit 0
       feeds the carry */
    trecs_inv_1 invert (.A(A[0]), .Y(\a0_n ));
    trecs_maj3i_1 carry (.A(\a0_n ), .B(A[1]), .C(C), .Y(Y));
endmodule
