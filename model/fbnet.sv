// =============================================================================
// fbnet.sv : feedback string, range tap and gain trim
// =============================================================================

`timescale 1ns/1ps

module fbnet (
  input  logic       range_select,
  input  logic [3:0] trim,
  input  real        vout,
  output real        vfb
);
  import vasel_params::*;

  real beta;

  // Each code above 8 raises the closed-loop gain by one trim_lsb.
  assign beta = (range_select ? beta16 : beta80) / (1.0 + ($itor(trim) - 8.0) * trim_lsb);
  assign vfb  = beta * vout + vos_fb;

endmodule
