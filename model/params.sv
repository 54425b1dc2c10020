// =============================================================================
// params.sv : model parameters read from a text file
// =============================================================================

`timescale 1ns/1ps

package vasel_params;

  localparam int  COUNT = 28;
  localparam real PI    = 3.14159265358979323846;

  string NAMES [COUNT] = '{
    "gm1", "gm2", "vos1", "vos2", "c3_1", "c3_2", "ios", "q_rise", "q_fall",
    "cm", "fp2", "vout_hi", "vout_lo", "vocm", "beta80", "beta16", "trim_lsb",
    "vos_fb", "cs", "cint", "gm3", "r3", "rsum", "ie", "gm4", "e_cb1",
    "t_watchdog", "t_hold"
  };

  string POSITIVE [11] = '{
    "gm2", "cm", "fp2", "beta80", "beta16", "cs", "cint", "gm3", "r3", "rsum",
    "t_watchdog"
  };

  // Values in SI units
  real gm1, gm2, vos1, vos2, c3_1, c3_2, ios, q_rise, q_fall;
  real cm, fp2, vout_hi, vout_lo, vocm;
  real beta80, beta16, trim_lsb, vos_fb;
  real cs, cint, gm3, r3, rsum, ie, gm4, e_cb1;
  real t_watchdog, t_hold;

  bit  loaded = 0;
  real table_value [COUNT];
  bit  table_given [COUNT];
  bit  table_unused [COUNT];

  // A parameter given as "unused" was not measured for this run. The guard in
  // vasel_model stops the run as soon as the plan reaches a state that needs it.
  string MAY_BE_UNUSED [5] = '{"c3_1", "beta16", "trim_lsb", "t_watchdog", "t_hold"};

  // ---------------------------------------------------------------------------
  // Text helpers
  // ---------------------------------------------------------------------------

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // A decimal number with optional sign, fraction and exponent. Icarus reads
  // "1.0abc" as 1.0 and "nan" or "inf" as numbers, so every text is checked
  // character by character before it is converted.
  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // The line up to its comment
  function automatic string strip_comment(input string line);
    for (int position = 0; position < line.len(); position++)
      if (line[position] == "#")
        if (position == 0)
          return "";
        else
          return line.substr(0, position - 1);
    return line;
  endfunction

  function automatic string without_newline(input string line);
    int length = line.len();
    while (length > 0 && (line[length - 1] == "\n" || line[length - 1] == "\r"))
      length--;
    if (length == 0)
      return "";
    return line.substr(0, length - 1);
  endfunction

  function automatic int index_of(input string name);
    for (int index = 0; index < COUNT; index++)
      if (NAMES[index] == name)
        return index;
    return -1;
  endfunction

  function automatic bit may_be_unused(input string name);
    foreach (MAY_BE_UNUSED[index])
      if (MAY_BE_UNUSED[index] == name)
        return 1;
    return 0;
  endfunction

  function automatic bit unused(input string name);
    int index = index_of(name);
    if (index < 0)
      $fatal(1, "model parameter %s is not in the name list", name);
    return table_unused[index];
  endfunction

  function automatic real lookup(input string name);
    int index = index_of(name);
    if (index < 0)
      $fatal(1, "model parameter %s is not in the name list", name);
    return table_value[index];
  endfunction

  // ---------------------------------------------------------------------------
  // Reader
  // ---------------------------------------------------------------------------

  task automatic load(input string path);
    int    file;
    int    number = 0;
    int    fields;
    int    index;
    string line, name, text, extra;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the parameter file %s", path);
    for (index = 0; index < COUNT; index++) begin
      table_given[index] = 0;
      table_unused[index] = 0;
    end

    while ($fgets(line, file) > 0) begin
      number++;
      name = "";
      text = "";
      extra = "";
      fields = $sscanf(strip_comment(line), "%s %s %s", name, text, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "%s:%0d: expected a name and a value, not '%s'", path, number, without_newline(line));
      index = index_of(name);
      if (index < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
      if (table_given[index])
        $fatal(1, "%s:%0d: parameter %s is given twice", path, number, name);
      if (text == "unused") begin
        if (!may_be_unused(name))
          $fatal(1, "%s:%0d: parameter %s is needed by every run and cannot be unused", path, number, name);
        table_value[index] = 0.0;
        table_given[index] = 1;
        table_unused[index] = 1;
        continue;
      end
      value = is_number(text) ? text.atoreal() : 0.0;
      if (!is_number(text) || !is_finite(value))
        $fatal(1, "%s:%0d: value of %s is not a finite number: %s", path, number, name, text);
      table_value[index] = value;
      table_given[index] = 1;
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!table_given[index])
        $fatal(1, "%s: parameter %s is missing", path, NAMES[index]);

    // Divisors and time constants
    foreach (POSITIVE[index])
      if (!unused(POSITIVE[index]) && !(lookup(POSITIVE[index]) > 0.0))
        $fatal(1, "%s: parameter %s must be positive", path, POSITIVE[index]);
    if (!(lookup("vout_lo") < lookup("vocm") && lookup("vocm") < lookup("vout_hi")))
      $fatal(1, "%s: vocm must lie between vout_lo and vout_hi", path);

    gm1        = lookup("gm1");
    gm2        = lookup("gm2");
    vos1       = lookup("vos1");
    vos2       = lookup("vos2");
    c3_1       = lookup("c3_1");
    c3_2       = lookup("c3_2");
    ios        = lookup("ios");
    q_rise     = lookup("q_rise");
    q_fall     = lookup("q_fall");
    cm         = lookup("cm");
    fp2        = lookup("fp2");
    vout_hi    = lookup("vout_hi");
    vout_lo    = lookup("vout_lo");
    vocm       = lookup("vocm");
    beta80     = lookup("beta80");
    beta16     = lookup("beta16");
    trim_lsb   = lookup("trim_lsb");
    vos_fb     = lookup("vos_fb");
    cs         = lookup("cs");
    cint       = lookup("cint");
    gm3        = lookup("gm3");
    r3         = lookup("r3");
    rsum       = lookup("rsum");
    ie         = lookup("ie");
    gm4        = lookup("gm4");
    e_cb1      = lookup("e_cb1");
    // An unused watchdog time is never reached, because the guard stops the
    // run once the clock has been still for longer than a chopper period.
    t_watchdog = unused("t_watchdog") ? 1.0e9 : lookup("t_watchdog");
    t_hold     = lookup("t_hold");
    loaded = 1;
  endtask

  // ---------------------------------------------------------------------------
  // Shared arithmetic
  // ---------------------------------------------------------------------------

  function automatic real limit(real value, real low, real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

endpackage
