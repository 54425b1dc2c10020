// =============================================================================
// tb_run.sv : model run from a stimulus plan, with a record
// =============================================================================

`timescale 1ns/1ps

module tb_run;
  import vasel_params::*;

  localparam real HALF_PERIOD = 6.25e-6;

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

  // ---------------------------------------------------------------------------
  // Plan
  // ---------------------------------------------------------------------------

  localparam int VIN = 0, RANGE = 1, TRIM = 2, RRL_EN = 3, CLK = 4;

  real   event_time [$];
  int    event_input [$];
  real   event_value [$];
  real   end_time = -1.0;
  bit    plan_read = 1'b0;

  function automatic bit is_level(real value);
    return value == 0.0 || value == 1.0;
  endfunction

  task automatic read_plan(input string path);
    int    file;
    int    number = 0;
    int    fields;
    string line, first, second, third, extra;
    real   time_s, value;
    int    selected;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the plan %s", path);

    while ($fgets(line, file) > 0) begin
      number++;
      first = "";
      second = "";
      third = "";
      extra = "";
      fields = $sscanf(strip_comment(line), "%s %s %s %s", first, second, third, extra);
      if (fields <= 0)
        continue;
      if (end_time >= 0.0)
        $fatal(1, "%s:%0d: line after the end line", path, number);

      // End line
      if (first == "end") begin
        if (fields != 2 || !is_number(second))
          $fatal(1, "%s:%0d: expected 'end time_s', not '%s'", path, number, without_newline(line));
        end_time = second.atoreal();
        if (!is_finite(end_time) || end_time <= 0.0)
          $fatal(1, "%s:%0d: end time must be positive", path, number);
        if (event_time.size() > 0 && end_time < event_time[$])
          $fatal(1, "%s:%0d: end time %g s is before the last event", path, number, end_time);
        continue;
      end

      // Event line
      if (fields != 3)
        $fatal(1, "%s:%0d: expected 'time_s name value', not '%s'", path, number, without_newline(line));
      if (!is_number(first) || !is_number(third))
        $fatal(1, "%s:%0d: time or value is not a number: '%s'", path, number, without_newline(line));
      time_s = first.atoreal();
      value = third.atoreal();
      if (!is_finite(time_s) || !is_finite(value) || time_s < 0.0)
        $fatal(1, "%s:%0d: time or value out of range: '%s'", path, number, without_newline(line));
      if (event_time.size() > 0 && time_s < event_time[$])
        $fatal(1, "%s:%0d: event at %g s comes after one at %g s", path, number, time_s, event_time[$]);
      if (second == "vin")
        selected = VIN;
      else if (second == "range")
        selected = RANGE;
      else if (second == "trim")
        selected = TRIM;
      else if (second == "rrl_en")
        selected = RRL_EN;
      else if (second == "clk")
        selected = CLK;
      else
        $fatal(1, "%s:%0d: unknown input %s", path, number, second);
      if (selected == TRIM && (value != $floor(value) || value < 0.0 || value > 15.0))
        $fatal(1, "%s:%0d: trim must be a code from 0 to 15, not %s", path, number, third);
      if (selected != VIN && selected != TRIM && !is_level(value))
        $fatal(1, "%s:%0d: %s must be 0 or 1, not %s", path, number, second, third);
      event_time.push_back(time_s);
      event_input.push_back(selected);
      event_value.push_back(value);
    end
    $fclose(file);

    if (end_time < 0.0)
      $fatal(1, "%s: no end line", path);
  endtask

  // ---------------------------------------------------------------------------
  // Bench clock
  // ---------------------------------------------------------------------------

  // CLK runs at 80 kHz from a rising edge at the event time and stops low.
  // A stop ends the clock process, which then leaves at its next half period
  // without touching CLK. A start while CLK runs changes nothing.
  int clock_generation = 0;
  bit clock_running = 1'b0;

  task automatic run_clock(input int generation);
    forever begin
      #(HALF_PERIOD * 1e9);
      if (generation != clock_generation)
        return;
      clk = ~clk;
    end
  endtask

  task automatic start_clock();
    if (clock_running)
      return;
    clock_running = 1'b1;
    clock_generation++;
    clk = 1'b1;
    fork
      run_clock(clock_generation);
    join_none
  endtask

  task automatic stop_clock();
    clock_running = 1'b0;
    clock_generation++;
    clk = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  int    out_file;
  real   record_step = 100e-9;
  string plan_path, out_path, record_text;

  task automatic write_row(input real time_s);
    if (!is_finite(vout) || !is_finite(voutp) || !is_finite(voutn) || !is_finite(vint))
      $fatal(1, "the model output is not finite at %g s", $realtime * 1e-9);
    $fwrite(out_file, "%.9e %.9e %.9e %.9e %.9e %.9e %0d %0d\n",
            time_s, vout, voutp, voutn, p, vint, hold, rrl_on);
  endtask

  initial begin : events
    if (!$value$plusargs("plan=%s", plan_path))
      $fatal(1, "no plan, give +plan=PATH");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no record file, give +out=PATH");
    if ($value$plusargs("record=%s", record_text)) begin
      if (!is_number(record_text) || !(record_text.atoreal() > 0.0))
        $fatal(1, "record step must be a positive number, not %s", record_text);
      record_step = record_text.atoreal();
    end
    read_plan(plan_path);
    plan_read = 1'b1;

    foreach (event_time[index]) begin
      if (event_time[index] * 1e9 > $realtime)
        #(event_time[index] * 1e9 - $realtime);
      case (event_input[index])
        VIN:    vin = event_value[index];
        RANGE:  range = event_value[index] != 0.0;
        TRIM:   trim = 4'($rtoi(event_value[index]));
        RRL_EN: rrl_en = event_value[index] != 0.0;
        CLK:
          if (event_value[index] != 0.0)
            start_clock();
          else
            stop_clock();
      endcase
    end
  end

  initial begin : recorder
    real next;
    int  row;
    row = 0;
    wait (loaded && plan_read);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "cannot write the record %s", out_path);
    $fwrite(out_file, "time vout voutp voutn p vint hold rrl_on\n");

    // Rows on the record grid, the last one at the end time itself. Each row
    // is taken 1 ps after its time, so that it holds the state after every
    // event at that time (a CLK edge on the record grid, or time zero).
    forever begin
      next = row * record_step;
      if (next >= end_time * (1.0 - 1e-12))
        next = end_time;
      #(next * 1e9 + 1e-3 - $realtime);
      write_row(next);
      if (next == end_time)
        break;
      row++;
    end
    $fclose(out_file);
    $finish;
  end

endmodule
