// =============================================================================
// rrl.sv : ripple reduction loop, sense to Gm4
// =============================================================================

`timescale 1ns/1ps

module rrl #(
  parameter real DT = 10e-9
) (
  input  logic tick,
  input  real  p,
  input  logic hold,
  input  logic rrl_on,
  input  real  vout,
  output real  vint,
  output real  i4
);
  import vasel_params::*;

  real vout_last = 0.0;
  real i_s, i_d, i_int;

  initial vint = 0.0;

  // Cs, CB1 and CH3
  assign i_s = cs * (vout - vout_last) / DT;
  assign i_d = p * (i_s + e_cb1) + ie;

  // Gm3 on Cint
  // While the RRL is off, Cint is shorted. While HOLD is asserted, CB1's
  // current is steered away and Cint keeps its charge.
  assign i_int = hold ? 0.0 : i_d;

  always @(tick) begin
    vout_last <= vout;
    if (!rrl_on)
      vint <= 0.0;
    else
      vint <= vint + (i_int - vint / (gm3 * r3 * rsum)) * DT / cint;
  end

  // Gm4
  // The minus sign closes the loop negatively. A positive vos1 gives p * i_s
  // a positive mean, which charges vint, and Gm4 then takes gm1 * vos1 back
  // out of the fold nodes.
  assign i4 = -gm4 * vint;

endmodule
