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

The table below gives what has been run, on the schematic, with
``signoff sim crossings/support.toml support_bias support_fbnet`` at the five
crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - Worst figure
     - Status
   * - support_bias
     - bias_current (25 uA at typical)
     - 23.8 uA at ss 3.0 V 85 C
     - met
   * - support_fbnet
     - fbnet_g80, fbnet_g16, fbnet_trim_step, fbnet_switches, tap common modes
     - switches 97.0 ohm at ss 3.0 V 85 C (limit 100 ohm)
     - met

The benches core_op, support_clkgen and rrl_gain have not been run at the
crossings yet, so the crossings stand open in ``signoff/pending``.
