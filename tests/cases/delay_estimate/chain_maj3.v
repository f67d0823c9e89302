module chain_maj3 (in, c4);
    input in;
    output c4;
    wire c0, c1, c2, c3;

    trecs_inv_1 Xdriver (.A(in), .Y(c0));
    sky130_fd_sc_hd__maj3_1 X1 (.A(1'b1), .B(1'b0), .C(c0), .X(c1));
    sky130_fd_sc_hd__maj3_1 X2 (.A(1'b1), .B(1'b0), .C(c1), .X(c2));
    sky130_fd_sc_hd__maj3_1 X3 (.A(1'b1), .B(1'b0), .C(c2), .X(c3));
    sky130_fd_sc_hd__maj3_1 X4 (.A(1'b1), .B(1'b0), .C(c3), .X(c4));
endmodule
