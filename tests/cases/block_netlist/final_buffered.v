// Written by OpenROAD's write_verilog from the mirror block with buffer_ports, by final_netlists.tcl.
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

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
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
 trecs_maj3i_1 carry0 (.A(net1),
    .B(net5),
    .C(net9),
    .Y(c1_n));
 trecs_maj3i_1 carry1 (.A(a1_n),
    .B(b1_n),
    .C(c1_n),
    .Y(c2));
 trecs_maj3i_1 carry2 (.A(net3),
    .B(net7),
    .C(c2),
    .Y(c3_n));
 trecs_maj3i_1 carry3 (.A(a3_n),
    .B(b3_n),
    .C(c3_n),
    .Y(net10));
 trecs_ha_1 half0 (.A(net1),
    .B(net5),
    .SUM(propagate[0]));
 trecs_ha_1 half1 (.A(net2),
    .B(net6),
    .SUM(propagate[1]));
 trecs_ha_1 half2 (.A(net3),
    .B(net7),
    .SUM(propagate[2]));
 trecs_ha_1 half3 (.A(net4),
    .B(net8),
    .SUM(propagate[3]));
 sky130_fd_sc_hd__buf_1 input1 (.A(A[0]),
    .X(net1));
 sky130_fd_sc_hd__buf_1 input2 (.A(A[1]),
    .X(net2));
 sky130_fd_sc_hd__buf_1 input3 (.A(A[2]),
    .X(net3));
 sky130_fd_sc_hd__buf_1 input4 (.A(A[3]),
    .X(net4));
 sky130_fd_sc_hd__buf_1 input5 (.A(B[0]),
    .X(net5));
 sky130_fd_sc_hd__buf_1 input6 (.A(B[1]),
    .X(net6));
 sky130_fd_sc_hd__buf_1 input7 (.A(B[2]),
    .X(net7));
 sky130_fd_sc_hd__buf_1 input8 (.A(B[3]),
    .X(net8));
 sky130_fd_sc_hd__buf_1 input9 (.A(CI),
    .X(net9));
 trecs_inv_1 invert_a1 (.A(net2),
    .Y(a1_n));
 trecs_inv_1 invert_a3 (.A(net4),
    .Y(a3_n));
 trecs_inv_1 invert_b1 (.A(net6),
    .Y(b1_n));
 trecs_inv_1 invert_b3 (.A(net8),
    .Y(b3_n));
 trecs_inv_1 invert_sum1 (.A(sum1_n),
    .Y(net12));
 trecs_inv_1 invert_sum3 (.A(sum3_n),
    .Y(net14));
 sky130_fd_sc_hd__buf_1 output10 (.A(net10),
    .X(CO));
 sky130_fd_sc_hd__buf_1 output11 (.A(net11),
    .X(S[0]));
 sky130_fd_sc_hd__buf_1 output12 (.A(net12),
    .X(S[1]));
 sky130_fd_sc_hd__buf_1 output13 (.A(net13),
    .X(S[2]));
 sky130_fd_sc_hd__buf_1 output14 (.A(net14),
    .X(S[3]));
 trecs_xor2_1 sum0 (.A(propagate[0]),
    .B(net9),
    .X(net11));
 trecs_xor2_1 sum1 (.A(propagate[1]),
    .B(c1_n),
    .X(sum1_n));
 trecs_xor2_1 sum2 (.A(propagate[2]),
    .B(c2),
    .X(net13));
 trecs_xor2_1 sum3 (.A(propagate[3]),
    .B(c3_n),
    .X(sum3_n));
endmodule
