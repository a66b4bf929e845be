// ub_c2_1: two-input Muller C-element, Z = A B + Z (A + B)
`timescale 1ns / 1ps
`celldefine
module ub_c2_1 (A, B, Z);
  input A, B;
  output Z;

  reg state;

  // no reset: the state is unknown until both inputs agree
  initial state = 1'bx;

  always @(A or B)
    state = (A & B) | (state & (A | B));

  assign Z = state;
endmodule
`endcelldefine
