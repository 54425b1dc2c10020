=======================
Vasel crossings results
=======================

1. Runs
=======

Each block's shortest bench is run outside CI by ``make crossings`` at five
crossings of the specification's ranges, with the nominal sample. The
crossings are ss at 3.0 V and 85 C, ff at 3.0 V and -20 C, ff at 3.0 V and
85 C, ss at 3.0 V and -20 C with resistors and capacitors low, and ff at 3.6 V
and 85 C with resistors and capacitors high.

2. Results
==========

The table below gives the run of ``make crossings JOBS=8`` on the cells and
benches of commit 0ece907 at the five crossings, nominal sample, with gm12
from its extraction and the other blocks from their schematics. Every row
was met. The run took about 2 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - Worst figure
     - Status
   * - core_op
     - core_headroom, core_budget
     - headroom 0.026 V at ss 3.0 V 85 C, current 91.4 uA at ss 3.0 V 85 C
     - met
   * - support_bias
     - bias_current (25 uA at typical)
     - 23.8 uA at ss 3.0 V 85 C
     - met
   * - support_fbnet
     - fbnet_g80, fbnet_g16, fbnet_trim_step, fbnet_switches, tap common modes
     - switches 97.0 ohm at ss 3.0 V 85 C (limit 100 ohm), tap common mode
       87.2 mV at ff 3.6 V 85 C with resistors and capacitors high
     - met
   * - support_clkgen and support_clkgen_timing
     - divider, duty, dead time, overlap, phase, static controls, complement
       skew, P1/P2 high times, current
     - overlap 12.7 ns and dead time 23.4 ns at ss 3.0 V -20 C with
       resistors and capacitors low, high-time difference 0.025 ns
     - met
   * - rrl_gain
     - rrl_crossover, rrl_current
     - crossover 4.43 kHz at ff 3.0 V 85 C (at least 1.4 kHz), current
       14.1 uA at ff 3.6 V 85 C with resistors and capacitors high
     - met

The core_op bench feeds the core from ideal 2 uA sources, so it does not
show how the fold nodes follow the PTAT bias current. The cascode headroom
of the whole amplifier is held by row fold_cascode_margin of the func bench
at the three corners of the specification, which is not run at the
crossings.

An earlier run on the cells of commit 6a519bd, before the split Miller
capacitors, the two Gm4 pairs, the new Gm3 and CB1 devices and the long
divider keeper, also met every row.
