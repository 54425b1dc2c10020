// =============================================================================
// fcsum.sv : fold-node sum and the CH2 demodulator
// =============================================================================

`timescale 1ns/1ps

module fcsum (
  input  real p,
  input  real i1,
  input  real i2,
  input  real i4,
  output real i_mil,
  output real q_edge
);
  import vasel_params::*;

  real i_fold;
  real p_last = 0.0;

  initial q_edge = 0.0;

  assign i_fold = i1 - i2 + ios + i4;
  assign i_mil  = p * i_fold;

  // Edge charge
  // q_edge is the running total of the charge put into the Miller
  // capacitors at the chopper edges, so that outab can take it at its next
  // step. A change of p that is not a sign change is the phase settling at
  // time zero and is not an edge.
  always @(p) begin
    if (p * p_last < 0.0)
      q_edge = q_edge + (p > 0.0 ? q_rise : q_fall);
    p_last = p;
  end

endmodule
