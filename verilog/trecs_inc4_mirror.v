// Behavioural model of the mirror incrementer block, for sign-off's logic check and for simulation.
// The block itself is the structural netlist blocks/trecs_inc4_mirror/trecs_inc4_mirror.v.

`timescale 1ns / 1ps
`default_nettype none

module trecs_inc4_mirror (
`ifdef USE_POWER_PINS
    VPWR,
    VGND,
`endif
    A,
    B,
    CI,
    S,
    CO
);

    input  [3:0] A;
    input  [3:0] B;
    input        CI;
    output [3:0] S;
    output       CO;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
`endif

    assign {CO, S} = A + B + CI;

endmodule

`default_nettype wire
