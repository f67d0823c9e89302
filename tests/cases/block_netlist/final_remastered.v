// Written by OpenROAD's write_verilog from the mirror block with invert_a1 on the kit's inv_1, by final_netlists.tcl.
module trecs_inc4_mirror (CI,
    CO,
    A,
    B,
    S);
 input CI;
 output CO;
 input [3:0] A;
 input [3:0] B;
 output [3:0] S;

 wire a1_n;
 wire a3_n;
 wire b1_n;
 wire b3_n;
 wire c1_n;
 wire c2;
 wire c3_n;
 wire sum1_n;
 wire sum3_n;
 wire [3:0] propagate;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_2_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_4_2 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_6_3 ();
 trecs_maj3i_1 carry0 (.A(A[0]),
    .B(B[0]),
    .C(CI),
    .Y(c1_n));
 trecs_maj3i_1 carry1 (.A(a1_n),
    .B(b1_n),
    .C(c1_n),
    .Y(c2));
 trecs_maj3i_1 carry2 (.A(A[2]),
    .B(B[2]),
    .C(c2),
    .Y(c3_n));
 trecs_maj3i_1 carry3 (.A(a3_n),
    .B(b3_n),
    .C(c3_n),
    .Y(CO));
 trecs_ha_1 half0 (.A(A[0]),
    .B(B[0]),
    .SUM(propagate[0]));
 trecs_ha_1 half1 (.A(A[1]),
    .B(B[1]),
    .SUM(propagate[1]));
 trecs_ha_1 half2 (.A(A[2]),
    .B(B[2]),
    .SUM(propagate[2]));
 trecs_ha_1 half3 (.A(A[3]),
    .B(B[3]),
    .SUM(propagate[3]));
 sky130_fd_sc_hd__inv_1 invert_a1 (.A(A[1]),
    .Y(a1_n));
 trecs_inv_1 invert_a3 (.A(A[3]),
    .Y(a3_n));
 trecs_inv_1 invert_b1 (.A(B[1]),
    .Y(b1_n));
 trecs_inv_1 invert_b3 (.A(B[3]),
    .Y(b3_n));
 trecs_inv_1 invert_sum1 (.A(sum1_n),
    .Y(S[1]));
 trecs_inv_1 invert_sum3 (.A(sum3_n),
    .Y(S[3]));
 trecs_xor2_1 sum0 (.A(propagate[0]),
    .B(CI),
    .X(S[0]));
 trecs_xor2_1 sum1 (.A(propagate[1]),
    .B(c1_n),
    .X(sum1_n));
 trecs_xor2_1 sum2 (.A(propagate[2]),
    .B(c2),
    .X(S[2]));
 trecs_xor2_1 sum3 (.A(propagate[3]),
    .B(c3_n),
    .X(sum3_n));
endmodule
