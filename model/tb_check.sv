// =============================================================================
// tb_check.sv : self-checking testbench of the amplifier model
// =============================================================================

`timescale 1ns/1ps

module tb_check;
  import vasel_params::*;

  localparam real HALF_PERIOD = 6.25e-6;
  localparam real FCH         = 40e3;
  localparam real FS80        = 24.3e-3;
  localparam real FS16        = 60e-3;

  // 625 samples a chopper period, every one on the 20 ns grid and so never
  // on a model step
  localparam real SAMPLE      = 40e-9;
  localparam int  PER_PERIOD  = 625;
  localparam int  PERIODS     = 4;

  logic       clk = 1'b0;
  logic       range = 1'b0;
  logic [3:0] trim = 4'd8;
  logic       rrl_en = 1'b0;
  real        vin = 0.0;
  real        vout, voutp, voutn, p, vint;
  logic       hold, rrl_on;

  vasel_model dut (
    .clk(clk), .range(range), .trim(trim), .rrl_en(rrl_en), .vin(vin),
    .vout(vout), .voutp(voutp), .voutn(voutn),
    .p(p), .vint(vint), .hold(hold), .rrl_on(rrl_on)
  );

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // ---------------------------------------------------------------------------
  // Bench clock
  // ---------------------------------------------------------------------------

  int clock_generation = 0;

  task automatic run_clock(input int generation);
    forever begin
      #(HALF_PERIOD * 1e9);
      if (generation != clock_generation)
        return;
      clk = ~clk;
    end
  endtask

  task automatic start_clock();
    clock_generation++;
    clk = 1'b1;
    fork
      run_clock(clock_generation);
    join_none
  endtask

  task automatic stop_clock();
    clock_generation++;
    clk = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Monitor
  // ---------------------------------------------------------------------------

  real last_edge = 0.0;
  real p_last = 0.0;
  real low_side = 1e9;
  real high_side = -1e9;

  always @(p) begin
    if (p * p_last < 0.0)
      last_edge = now();
    p_last = p;
  end

  // Every model step
  always @(dut.tick) begin
    if ((^{hold, rrl_on}) === 1'bx)
      $fatal(1, "X or Z on a logic output at %g s (hold %b, rrl_on %b)", now(), hold, rrl_on);
    if (!is_finite(vout) || !is_finite(voutp) || !is_finite(voutn) || !is_finite(vint))
      $fatal(1, "model output is not finite at %g s", now());
    if (voutp < vout_lo || voutp > vout_hi || voutn < vout_lo || voutn > vout_hi)
      $fatal(1, "output outside %g to %g V at %g s (OUTP %g, OUTN %g)",
             vout_lo, vout_hi, now(), voutp, voutn);
    low_side = voutp < low_side ? voutp : low_side;
    low_side = voutn < low_side ? voutn : low_side;
    high_side = voutp > high_side ? voutp : high_side;
    high_side = voutn > high_side ? voutn : high_side;
  end

  // ---------------------------------------------------------------------------
  // Measurements
  // ---------------------------------------------------------------------------

  task automatic wait_until(input real time_s);
    if (time_s * 1e9 > $realtime)
      #(time_s * 1e9 - $realtime);
  endtask

  // Mean and 40 kHz amplitude of vout over whole chopper periods from start
  task automatic window(input real start, output real mean, output real amplitude);
    int  count = PERIODS * PER_PERIOD;
    real sum = 0.0;
    real in_phase = 0.0;
    real quadrature = 0.0;
    real offset;
    wait_until(start);
    for (int index = 0; index < count; index++) begin
      offset = (index + 0.5) * SAMPLE;
      wait_until(start + offset);
      sum += vout;
      in_phase += vout * $cos(2.0 * PI * FCH * offset);
      quadrature += vout * $sin(2.0 * PI * FCH * offset);
    end
    mean = sum / count;
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / count;
  endtask

  // ---------------------------------------------------------------------------
  // Report
  // ---------------------------------------------------------------------------

  int failures = 0;

  task automatic report(input string name, input string figure, input bit pass);
    $display("check %-22s %-52s %s", name, figure, pass ? "PASS" : "FAIL");
    if (!pass)
      failures++;
  endtask

  function automatic real gain(real beta_range, int code);
    return gm1 / (gm2 * beta_range / (1.0 + (code - 8) * trim_lsb));
  endfunction

  function automatic real error_pct(real measured, real expected);
    return 100.0 * (measured - expected) / expected;
  endfunction

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Range 80 at code 8 with zero input, the RRL off and then on, then the
  // gain and trim at full scale, a range change at full scale, the gain at
  // range 16 and a stopped clock. Every gain point settles for 12 main-loop
  // time constants at gain 80.

  real spare, ripple_off, ripple_on;
  real high, low, gain80, high9, low9, gain80_9, step_pct;
  real after_mean, ripple_after, settled_mean, ripple_settled;
  real high16, low16, gain16;
  real edge_at_stop, off_at, watchdog_delay, vint_at_restart, restart_mean, ripple_restart;
  real stop_low, stop_high;

  localparam real SETTLE      = 0.5e-3;
  localparam real T_OFF       = 0.35e-3;
  localparam real T_ENABLE    = 0.45e-3;
  localparam real T_GAIN      = 1.05e-3;
  localparam real T_RANGE     = 3.95e-3;
  localparam real T_STOP      = 6.05e-3;
  localparam real STOP        = 1e-3;
  localparam real RESTART_WAIT = 1e-3;

  initial begin
    wait (loaded);
    #(1e3);
    start_clock();

    // (c) ripple reduction at zero input
    window(T_OFF, spare, ripple_off);
    wait_until(T_ENABLE);
    rrl_en = 1'b1;
    window(T_ENABLE + SETTLE, spare, ripple_on);

    // (a) gain at range 80 and (b) trim step
    wait_until(T_GAIN);
    vin = FS80;
    window(T_GAIN + SETTLE, high, spare);
    vin = -FS80;
    window(now() + SETTLE, low, spare);
    gain80 = (high - low) / (2.0 * FS80);
    trim = 4'd9;
    window(now() + SETTLE, low9, spare);
    vin = FS80;
    window(now() + SETTLE, high9, spare);
    gain80_9 = (high9 - low9) / (2.0 * FS80);
    step_pct = 100.0 * (gain80_9 / gain80 - 1.0);
    trim = 4'd8;

    // (d) range change at full scale of range 80
    wait_until(T_RANGE);
    range = 1'b1;
    window(T_RANGE + 0.5e-3, after_mean, ripple_after);
    window(T_RANGE + 1.4e-3, settled_mean, ripple_settled);

    // (a) gain at range 16
    vin = FS16;
    window(now() + 0.2e-3, high16, spare);
    vin = -FS16;
    window(now() + 0.2e-3, low16, spare);
    gain16 = (high16 - low16) / (2.0 * FS16);

    // (e) CLK stopped for 1 ms with the RRL enabled
    wait_until(T_STOP);
    stop_clock();
    edge_at_stop = last_edge;
    low_side = 1e9;
    high_side = -1e9;
    while (rrl_on && now() < T_STOP + STOP)
      #(dut.DT * 1e9);
    off_at = now();
    watchdog_delay = off_at - edge_at_stop;
    wait_until(T_STOP + STOP);
    stop_low = low_side;
    stop_high = high_side;
    vint_at_restart = vint;
    start_clock();
    window(T_STOP + STOP + RESTART_WAIT, restart_mean, ripple_restart);

    // Results
    $display("tb_check: model with %0d ns step, typical parameters", $rtoi(dut.DT * 1e9 + 0.5));
    report("gain_80",
           $sformatf("%.4f against %.4f, %+.4f %% (0.5 %% max)", gain80, gain(beta80, 8),
                     error_pct(gain80, gain(beta80, 8))),
           $abs(error_pct(gain80, gain(beta80, 8))) <= 0.5);
    report("gain_16",
           $sformatf("%.4f against %.4f, %+.4f %% (0.5 %% max)", gain16, gain(beta16, 8),
                     error_pct(gain16, gain(beta16, 8))),
           $abs(error_pct(gain16, gain(beta16, 8))) <= 0.5);
    report("trim_step",
           $sformatf("code 9 over code 8 %+.4f %% (0.2 +- 0.02 %%)", step_pct),
           $abs(step_pct - 100.0 * trim_lsb) <= 0.02);
    report("ripple_reduction",
           $sformatf("%.4g uV off, %.4g uV on, %.1f dB (30 dB min)", ripple_off * 1e6, ripple_on * 1e6,
                     db(ripple_off / ripple_on)),
           ripple_on > 0.0 && db(ripple_off / ripple_on) >= 30.0);
    report("range_change_gain",
           $sformatf("%.5f V 0.5 ms after, %+.4f %% of gain 16 (0.5 %% max)", after_mean,
                     error_pct(after_mean / FS80, gain(beta16, 8))),
           $abs(error_pct(after_mean / FS80, gain(beta16, 8))) <= 0.5);
    report("range_change_ripple",
           $sformatf("%.4g uV 0.5 ms after, %.4g uV settled, ratio %.3f (2 max)", ripple_after * 1e6,
                     ripple_settled * 1e6, ripple_after / ripple_settled),
           ripple_settled > 0.0 && ripple_after <= 2.0 * ripple_settled);
    report("clockstop_watchdog",
           $sformatf("RRL off %.2f us after the last edge (%.2f us), Cint %.3g V at restart",
                     watchdog_delay * 1e6, t_watchdog * 1e6, vint_at_restart),
           watchdog_delay <= t_watchdog + 2.0 * dut.DT && vint_at_restart == 0.0);
    report("clockstop_output",
           $sformatf("sides %.4f to %.4f V while stopped (%.2f to %.2f V)", stop_low, stop_high,
                     vout_lo, vout_hi),
           stop_low >= vout_lo && stop_high <= vout_hi);
    report("clockstop_restart",
           $sformatf("%.4g uV 1 ms after restart, %.4g uV settled, ratio %.3f (2 max)",
                     ripple_restart * 1e6, ripple_settled * 1e6, ripple_restart / ripple_settled),
           ripple_settled > 0.0 && ripple_restart <= 2.0 * ripple_settled);

    if (failures > 0)
      $fatal(1, "tb_check: %0d checks failed", failures);
    $display("tb_check: every check passed");
    $finish;
  end

endmodule
