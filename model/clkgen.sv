// =============================================================================
// clkgen.sv : chopper phase, clock watchdog and range hold
// =============================================================================

`timescale 1ns/1ps

module clkgen (
  input  logic tick,
  input  logic clk,
  input  logic range_select,
  input  logic rrl_en,
  output real  p,
  output logic hold,
  output logic rrl_on
);
  import vasel_params::*;

  logic phase = 1'b1;
  logic alive = 1'b0;
  real  last_edge = 0.0;
  real  hold_start = 0.0;

  // Divide by two
  always @(posedge clk)
    phase <= ~phase;

  assign p = phase ? 1.0 : -1.0;

  // Clock watchdog
  // The RRL stays off until the first chopper edge, as it does at power-up
  // before the clock runs.
  always @(phase) begin
    last_edge = $realtime * 1e-9;
    alive = 1'b1;
  end

  always @(tick)
    if (alive && $realtime * 1e-9 - last_edge >= t_watchdog)
      alive = 1'b0;

  assign rrl_on = rrl_en & alive;

  // Range hold
  // The pins are set at time zero, which is power-up and not a RANGE edge.
  initial hold = 1'b0;

  always @(range_select)
    if ($realtime > 0 && (range_select === 1'b0 || range_select === 1'b1)) begin
      hold = 1'b1;
      hold_start = $realtime * 1e-9;
    end

  always @(posedge phase)
    if (hold && $realtime * 1e-9 - hold_start >= t_hold)
      hold = 1'b0;

endmodule
