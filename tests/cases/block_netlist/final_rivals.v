// Written by OpenROAD's write_verilog from the rivals block of rivals.v, flattened, with taps and fill, by final_netlists.tcl.
module trecs_inc4_rivals (CI,
    CO_mirror,
    A,
    B,
    S_mirror);
 input CI;
 output CO_mirror;
 input [3:0] A;
 input [3:0] B;
 output [3:0] S_mirror;

 wire \mirror/a1_n ;
 wire \mirror/a3_n ;
 wire \mirror/b1_n ;
 wire \mirror/b3_n ;
 wire \mirror/c1_n ;
 wire \mirror/c2 ;
 wire \mirror/c3_n ;
 wire \mirror/sum1_n ;
 wire \mirror/sum3_n ;
 wire [3:0] \mirror/propagate ;

 sky130_fd_sc_hd__fill_8 FILLER_0_0 ();
 sky130_fd_sc_hd__fill_8 FILLER_0_17 ();
 sky130_fd_sc_hd__fill_4 FILLER_0_25 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_29 ();
 sky130_fd_sc_hd__fill_8 FILLER_0_31 ();
 sky130_fd_sc_hd__fill_4 FILLER_0_39 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_8 ();
 sky130_fd_sc_hd__fill_2 FILLER_1_0 ();
 sky130_fd_sc_hd__fill_8 FILLER_1_19 ();
 sky130_fd_sc_hd__fill_4 FILLER_1_37 ();
 sky130_fd_sc_hd__fill_2 FILLER_1_41 ();
 sky130_fd_sc_hd__fill_4 FILLER_2_0 ();
 sky130_fd_sc_hd__fill_8 FILLER_2_14 ();
 sky130_fd_sc_hd__fill_1 FILLER_2_22 ();
 sky130_fd_sc_hd__fill_2 FILLER_2_4 ();
 sky130_fd_sc_hd__fill_2 FILLER_2_41 ();
 sky130_fd_sc_hd__fill_1 FILLER_2_6 ();
 sky130_fd_sc_hd__fill_4 FILLER_3_0 ();
 sky130_fd_sc_hd__fill_4 FILLER_3_18 ();
 sky130_fd_sc_hd__fill_2 FILLER_3_22 ();
 sky130_fd_sc_hd__fill_1 FILLER_3_24 ();
 sky130_fd_sc_hd__fill_4 FILLER_3_38 ();
 sky130_fd_sc_hd__fill_1 FILLER_3_4 ();
 sky130_fd_sc_hd__fill_1 FILLER_3_42 ();
 sky130_fd_sc_hd__fill_8 FILLER_4_0 ();
 sky130_fd_sc_hd__fill_8 FILLER_4_31 ();
 sky130_fd_sc_hd__fill_4 FILLER_4_39 ();
 sky130_fd_sc_hd__fill_2 FILLER_4_8 ();
 sky130_fd_sc_hd__fill_8 FILLER_5_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_5_12 ();
 sky130_fd_sc_hd__fill_4 FILLER_5_16 ();
 sky130_fd_sc_hd__fill_1 FILLER_5_20 ();
 sky130_fd_sc_hd__fill_8 FILLER_5_28 ();
 sky130_fd_sc_hd__fill_4 FILLER_5_36 ();
 sky130_fd_sc_hd__fill_2 FILLER_5_40 ();
 sky130_fd_sc_hd__fill_1 FILLER_5_42 ();
 sky130_fd_sc_hd__fill_4 FILLER_5_8 ();
 sky130_fd_sc_hd__fill_8 FILLER_6_0 ();
 sky130_fd_sc_hd__fill_8 FILLER_6_16 ();
 sky130_fd_sc_hd__fill_4 FILLER_6_24 ();
 sky130_fd_sc_hd__fill_2 FILLER_6_28 ();
 sky130_fd_sc_hd__fill_8 FILLER_6_31 ();
 sky130_fd_sc_hd__fill_4 FILLER_6_39 ();
 sky130_fd_sc_hd__fill_8 FILLER_6_8 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_2_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_4_2 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_6_3 ();
 trecs_maj3i_1 \mirror/carry0  (.A(A[0]),
    .B(B[0]),
    .C(CI),
    .Y(\mirror/c1_n ));
 trecs_maj3i_1 \mirror/carry1  (.A(\mirror/a1_n ),
    .B(\mirror/b1_n ),
    .C(\mirror/c1_n ),
    .Y(\mirror/c2 ));
 trecs_maj3i_1 \mirror/carry2  (.A(A[2]),
    .B(B[2]),
    .C(\mirror/c2 ),
    .Y(\mirror/c3_n ));
 trecs_maj3i_1 \mirror/carry3  (.A(\mirror/a3_n ),
    .B(\mirror/b3_n ),
    .C(\mirror/c3_n ),
    .Y(CO_mirror));
 trecs_ha_1 \mirror/half0  (.A(A[0]),
    .B(B[0]),
    .SUM(\mirror/propagate [0]));
 trecs_ha_1 \mirror/half1  (.A(A[1]),
    .B(B[1]),
    .SUM(\mirror/propagate [1]));
 trecs_ha_1 \mirror/half2  (.A(A[2]),
    .B(B[2]),
    .SUM(\mirror/propagate [2]));
 trecs_ha_1 \mirror/half3  (.A(A[3]),
    .B(B[3]),
    .SUM(\mirror/propagate [3]));
 trecs_inv_1 \mirror/invert_a1  (.A(A[1]),
    .Y(\mirror/a1_n ));
 trecs_inv_1 \mirror/invert_a3  (.A(A[3]),
    .Y(\mirror/a3_n ));
 trecs_inv_1 \mirror/invert_b1  (.A(B[1]),
    .Y(\mirror/b1_n ));
 trecs_inv_1 \mirror/invert_b3  (.A(B[3]),
    .Y(\mirror/b3_n ));
 trecs_inv_1 \mirror/invert_sum1  (.A(\mirror/sum1_n ),
    .Y(S_mirror[1]));
 trecs_inv_1 \mirror/invert_sum3  (.A(\mirror/sum3_n ),
    .Y(S_mirror[3]));
 trecs_xor2_1 \mirror/sum0  (.A(\mirror/propagate [0]),
    .B(CI),
    .X(S_mirror[0]));
 trecs_xor2_1 \mirror/sum1  (.A(\mirror/propagate [1]),
    .B(\mirror/c1_n ),
    .X(\mirror/sum1_n ));
 trecs_xor2_1 \mirror/sum2  (.A(\mirror/propagate [2]),
    .B(\mirror/c2 ),
    .X(S_mirror[2]));
 trecs_xor2_1 \mirror/sum3  (.A(\mirror/propagate [3]),
    .B(\mirror/c3_n ),
    .X(\mirror/sum3_n ));
endmodule
