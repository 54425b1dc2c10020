// =============================================================================
// outab.sv : Miller integrator, output pole and output limits
// =============================================================================

`timescale 1ns/1ps

module outab #(
  parameter real DT = 10e-9
) (
  input  logic tick,
  input  real  i_mil,
  input  real  q_edge,
  output real  vout,
  output real  voutp,
  output real  voutn
);
  import vasel_params::*;

  real vx = 0.0;
  real vlag = 0.0;
  real q_taken = 0.0;
  real lag, span;

  assign lag  = 1.0 - $exp(-2.0 * PI * fp2 * DT);
  assign span = vout_hi - vout_lo;

  // Integrator and output pole
  // vx stops at the widest output that the two clamped sides can reach, to
  // avoid a wind-up after an over-range input that the output stage does not
  // have.
  always @(tick) begin
    vx      <= limit(vx + (i_mil * DT + q_edge - q_taken) / cm, -span, span);
    q_taken <= q_edge;
    vlag    <= vlag + (vx - vlag) * lag;
  end

  // Output sides
  assign voutp = limit(vocm + vlag / 2.0, vout_lo, vout_hi);
  assign voutn = limit(vocm - vlag / 2.0, vout_lo, vout_hi);
  assign vout  = voutp - voutn;

endmodule
