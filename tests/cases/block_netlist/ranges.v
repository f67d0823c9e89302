module trecs_probe (A, B, Y);
    input [2:1] A;
    input [0:1] B;
    output [5:5] Y;
    wire [1:2] n;

    trecs_maj3i_1 carry (.A(A[1]), .B(B[0]), .C(A[2]), .Y(n[1]));
    trecs_maj3i_1 again (.A(n[1]), .B(B[1]), .C(A[2]), .Y(n[2]));
    trecs_inv_1 invert (.A(n[2]), .Y(Y[5]));
endmodule
