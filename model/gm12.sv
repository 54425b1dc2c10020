// =============================================================================
// gm12.sv : input choppers and the Gm1 and Gm2 pairs
// =============================================================================

`timescale 1ns/1ps

module gm12 (
  input  real p,
  input  real vin,
  input  real vfb,
  output real i1,
  output real i2
);
  import vasel_params::*;

  real x, y;

  // CH1 and Gm1
  assign x  = p * vin + vos1;
  assign i1 = gm1 * (x + c3_1 * x * x * x);

  // CH1F and Gm2
  assign y  = p * vfb + vos2;
  assign i2 = gm2 * (y + c3_2 * y * y * y);

endmodule
