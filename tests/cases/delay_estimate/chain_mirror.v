module chain_mirror (in, c4);
    input in;
    output c4;
    wire c0, c1, c2, c3;

    trecs_inv_1 Xdriver (.A(in), .Y(c0));
    trecs_maj3i_1 X1 (.A(1'b1), .B(1'b0), .C(c0), .Y(c1));
    trecs_maj3i_1 X2 (.A(1'b0), .B(1'b1), .C(c1), .Y(c2));
    trecs_maj3i_1 X3 (.A(1'b1), .B(1'b0), .C(c2), .Y(c3));
    trecs_maj3i_1 X4 (.A(1'b0), .B(1'b1), .C(c3), .Y(c4));
endmodule
