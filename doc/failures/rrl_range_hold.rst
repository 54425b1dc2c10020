Ripple after a range change
===========================

A RANGE edge at full scale moves each output by about 0.8 V, and the step
passes through Cs and CB1 into the integrator. The clock generator now
raises HOLD for a fixed count of chopper periods after either RANGE edge.
While HOLD is high, series gates between CB1 and CH3 leave the summing nodes
floating, so Cint keeps its charge, and a gate across the CB1 drains takes
the differential current. The count comes from a capacitor ratio (0.65 pF
timer, 40 fF share capacitor), so the hold lasts 0.370 ms at tt, ss_cold and
ff_hot alike (``signoff sim signoff/support.toml support_clkgen_guard``).

The func bench prints the 40 kHz ripple over four chopper periods from
0.5 ms after the change (negative full scale of range 80 held across it),
and row ripple_after_range holds it at the 11 uV RRL-on floor of the
ripple row. The nominal sample, schematic, gives the following
(``signoff sim signoff/vasel.toml func``).

.. list-table::
   :header-rows: 1

   * - Hold
     - tt
     - ss_cold
     - ff_hot
   * - none
     - 36.8 uV
     - 84.2 uV
     - 14.0 uV
   * - 0.52 ms, ending inside the window
     - 119.7 uV
     - 221.9 uV
     - 40.1 uV
   * - 0.37 ms
     - 13.9 uV
     - 45.2 uV
     - 3.4 uV

The output of the 0.37 ms run, split into two-period windows after the
change, shows the mechanism. During the hold the ripple stands at 142 uV
(tt), 298 uV (ss_cold) and 48 uV (ff_hot), the part of the chopped error
that differs between the two ranges and that Cint, held at its range-80
value, does not cancel. Once the hold ends the RRL takes it down with a
time constant of about 72 us at tt and 90 us at ss_cold, for example 128,
70, 36, 18 and 10 uV in successive 50 us windows at tt. A hold of at least
0.3 ms leaves at most 0.2 ms of settling before the window, which is 2.2
time constants at ss_cold, so the row can be met only by a smaller
range-dependent ripple or a faster RRL. The row stays open in the pending
list with these figures.
