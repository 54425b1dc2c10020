// =============================================================================
// vasel_model.sv : real-number model of the whole amplifier
// =============================================================================

`timescale 1ns/1ps

module vasel_model #(
  parameter real DT = 10e-9
) (
  input  logic       clk,
  input  logic       range,
  input  logic [3:0] trim,
  input  logic       rrl_en,
  input  real        vin,
  output real        vout,
  output real        voutp,
  output real        voutn,
  output real        p,
  output real        vint,
  output logic       hold,
  output logic       rrl_on
);
  import vasel_params::*;

  logic tick = 1'b0;
  real  vfb, i1, i2, i4, i_mil, q_edge;

  // Parameters and time step
  // Every state advances at (k + 1/2) * DT, so that no step falls on a bench
  // event placed on the nanosecond grid and the order of the two never
  // depends on the simulator.
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file, give +params=PATH");
    load(path);
    #(DT * 0.5e9);
    forever begin
      tick = ~tick;
      #(DT * 1e9);
    end
  end

  // Blocks
  clkgen clkgen (
    .tick(tick), .clk(clk), .range_select(range), .rrl_en(rrl_en),
    .p(p), .hold(hold), .rrl_on(rrl_on)
  );

  gm12 gm12 (
    .p(p), .vin(vin), .vfb(vfb), .i1(i1), .i2(i2)
  );

  fcsum fcsum (
    .p(p), .i1(i1), .i2(i2), .i4(i4), .i_mil(i_mil), .q_edge(q_edge)
  );

  outab #(.DT(DT)) outab (
    .tick(tick), .i_mil(i_mil), .q_edge(q_edge),
    .vout(vout), .voutp(voutp), .voutn(voutn)
  );

  fbnet fbnet (
    .range_select(range), .trim(trim), .vout(vout), .vfb(vfb)
  );

  // Guard of the unused parameters
  // The third-order term is left out while c3_1 is unused, which holds to
  // better than 1e-6 of the linear term while the input stays within 1 mV.
  // The flags are read once, because a name lookup at every step made the
  // run ten times slower.
  real last_chop = 0.0;
  bit  no_c3_1, no_beta16, no_trim_lsb, no_watchdog, no_hold;
  bit  guarded = 1'b0;

  always @(p) last_chop = $realtime * 1e-9;

  initial begin
    wait (loaded);
    no_c3_1     = unused("c3_1");
    no_beta16   = unused("beta16");
    no_trim_lsb = unused("trim_lsb");
    no_watchdog = unused("t_watchdog");
    no_hold     = unused("t_hold");
    guarded     = no_c3_1 | no_beta16 | no_trim_lsb | no_watchdog | no_hold;
  end

  always @(tick)
    if (guarded) begin
      if (no_c3_1 && (vin > 1e-3 || vin < -1e-3))
        $fatal(1, "the plan drives %g V with c3_1 unused", vin);
      if (no_beta16 && range === 1'b1)
        $fatal(1, "the plan selects range 16 with beta16 unused");
      if (no_trim_lsb && trim !== 4'd8)
        $fatal(1, "the plan sets trim code %0d with trim_lsb unused", trim);
      if (no_watchdog && rrl_en === 1'b1 && $realtime * 1e-9 - last_chop > 25e-6)
        $fatal(1, "the chopper stopped with the RRL enabled and t_watchdog unused");
      if (no_hold && hold === 1'b1)
        $fatal(1, "the plan changes RANGE with t_hold unused");
    end

  rrl #(.DT(DT)) rrl (
    .tick(tick), .p(p), .hold(hold), .rrl_on(rrl_on), .vout(vout),
    .vint(vint), .i4(i4)
  );

endmodule
