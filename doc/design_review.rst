=============================
Vasel design review findings
=============================

The plan was reviewed before any circuit existed, by reviewers who had only
the requirements and the plan and who worked concrete cases through it by
hand. A second reading of the plan added two cases at the end of the table.
The table below gives each failing case, its severity, the fix taken into the
design and the bench, row or test that covers it. A case marked *not built*
has no cover yet and stands in ``signoff/pending``.

1. Findings
===========

The findings are listed in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With CLK held, every fully-on nfet_g5v0d10v5 switch (CH1, CH1F, range
       mux, trim switches, CH2N) gets a negative channel noise term from the
       kit, so the noise figure reads low or nan.
     - high
     - The noise bench replaces the channel term of every held switch in deep
       triode with 4kT times its conductance, carried to the output by the
       transimpedance that a 1 Gohm probe resistor across the switch gives in
       the same .noise run. It prints the raw and the corrected figure and the
       largest contributors.
     - ``tests/test_noise.py`` (a 1 kohm resistor in series with one held
       switch against 4kT R), noise row ``noise_g80`` at every corner
   * - R2
     - Flicker at 20 kHz was taken at half its size and the fold sinks were
       left out, so the noise at 85 C came to 28 to 30 nV/rtHz.
     - high
     - Pair devices and fold sinks of about 600 um2, PMOS loads of at least
       100 um2, tails of 24 uA.
     - noise row ``noise_g80`` and its stretch row at every corner
   * - R3
     - The ripple row holds every sample, so the smallest-offset sample
       decides it, and the RRL-on floor I_e (T/2)/Cs had no budget.
     - high
     - Cs 8 pF, Cint 40 pF, Gm3 input pair of 400 um2, CH3 with dummies,
       RRL-on windows 0.6 ms after enable, each sample's RRL-off and RRL-on
       ripple printed. The ripple bench runs at the default reltol of 1e-3,
       not 1e-5: a run at 1e-5 did not finish in 30 minutes, and on two
       mismatch samples at tt reltol 1e-3 and 1e-4 agree within 1% in RRL-on
       ripple.
     - ripple row ``ripple_reduction`` and its stretch row, the 20 uV case in
       ``tests/test_post.py``, the ``rrl_ie`` block bench
   * - R4
     - With ideal switches the model's RRL-on ripple was about 30 dB below
       the transistors'.
     - high
     - The model carries I_e, Gm3's finite gain, the CH2N and CH2P edge
       charge and the main loop gain at fch from block benches.
     - *not built*: the model and its row ``model_ripple``
   * - R5
     - One trim code could not absorb the spread between the ranges (G80/G16
       ratio, Gm2 common mode in a shared well, compression).
     - high
     - Each pair in its own well tied to its source, Ra and Rb from wide
       interleaved units, the code chosen from bridge points in both ranges to
       minimise the worse error.
     - trim rows ``gain_err_g80``, ``gain_err_g16`` and their mismatch rows,
       ``tests/test_trim.py``
   * - R6
     - With CLK held the Gm3 integrator has no DC feedback, so operating-point
       benches with the RRL on are wrong.
     - medium
     - The noise, loop and cmfb benches run with RRL_EN low. The RRL is judged
       by the transient ripple and rrl_loop benches.
     - benches ``noise``, ``loop``, ``cmfb``, ``ripple``, ``rrl_loop``
   * - R7
     - A range change at full scale slews the outputs by about 0.8 V per side
       and leaves a false correction on Cint.
     - medium
     - A range hold in clkgen steers CB1's current away from Cint for two
       chopper periods after every RANGE edge.
     - *not built*: the func bench prints ``ripple_after_range_uv`` 0.5 ms
       after the change, without the hold
   * - R8
     - A stopped clock lets Cint ramp with no DC feedback and rails the
       output within about 0.3 ms.
     - medium
     - A clock watchdog in clkgen forces the RRL off after about two periods
       without a CHOP edge.
     - *not built*: no watchdog and no stopped-clock bench case yet
   * - R9
     - A second supply and 1.8 V logic contradicted the one 3.0 to 3.6 V
       supply and the g5v0d10v5-only rule.
     - high
     - One supply, no synthesised logic, CLK at 2 fch divided by two in
       clkgen from g5v0d10v5 devices.
     - func rows ``func_tt`` and ``func_corners``, which power up from AVDD
       alone
   * - S1
     - Above about 1 MHz Cm is a short, and each cascode and output device
       form a nearly undamped inner loop (about 8 degrees) that the main-loop
       bench does not see.
     - high
     - A direct Miller capacitor of 5 pF from each output to each of its
       output-device gates. The inner loop is opened at the junction of Cm
       and the cascode source, because the two gates are tied by the class-AB
       mesh and no single loop passes through one of them.
     - rows ``core_pm_inner_dm`` and ``core_pm_inner_cm`` of
       ``signoff/core.toml`` at every corner
   * - S2
     - Overlapping clocks on CH3 short the Gm3 inputs on every edge, about
       19 pA of error current against 5 pA for all of I_e.
     - high
     - CH3 runs from the non-overlapping phases P1 and P2. The overlapping
       phases drive CH2N and CH2P only.
     - ``rrl_ie`` block bench over mismatch samples, ripple row
       ``ripple_reduction``

2. Findings on the first cut
============================

The first cut was measured as netlists and waveforms and its revised plan was
read again. The findings below carry on the numbering of the plan's. A case
marked *not built* has no fix in the circuit yet and stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A step at every chopper edge sets the RRL-on floor and most of the
       offset. The ripple bench now folds the RRL-on output over the chopper
       period and prints the step at each edge. The ten samples at tt give
       steps of 0.38 to 1.32 mV and offsets of 6.6 to 134 uV.
     - high
     - *not built*: the blanking window B with the FA-FB and LA-LB shorts,
       dummies clocked with their main switches, and the well and MIM
       bottom-plate capacitances in the schematics.
     - figures ``edge_step80_uv`` and ``edge_step16_uv`` of the ripple bench,
       rows ``offset_rrl_on`` and ``ripple_reduction``, the folded plot
       ``doc/ripple_fold_tt.png``
   * - R11
     - Blanking by a long CH2N/CH2P overlap adds an offset after the
       demodulator.
     - high
     - The CH2 overlap stays at 18 ns, so no blanking is done by it.
       *not built*: the fold-node and load shorts.
     - clock rows ``clk_overlap_fall`` and ``clk_overlap_rise`` (10 to 30 ns)
   * - R12
     - The string's common-mode drop times the tap-ratio mismatch gave
       22 uV sigma of offset at gain 16.
     - high
     - Every string unit is 16 um wide at twice the length, four times the
       area, which gives 10.9 uV sigma over the ten samples at tt.
     - row ``fbnet_offset_g16_sigma`` of ``signoff/support.toml`` (at most
       15 uV sigma), ``doc/failures/fbnet_string_offset.rst``
   * - R13
     - The divide-by-two slips chopper periods at the default reltol.
     - high
     - *not built*: slow state nodes. The benches still count the slipped
       periods in rows of their own, and func runs at reltol 1e-4.
     - rows ``chopper_*`` of ``signoff/vasel.toml``
   * - R14
     - A chopper clock straight from the bench would break the I_e budget.
     - high
     - CLK stays at 2 fch with the divider. *not built*: the row on the P1 and
       P2 high-time difference at 40% and 60% CLK duty.
     - row ``clk_duty`` (49.9 to 50.1%) at 50% CLK duty only
   * - R15
     - The NMOS fold cascodes run out of headroom at ff_hot. The fold nodes
       follow the PTAT bias current to 0.69 V while the output NMOS gate
       falls to 0.84 V, and the func bench read -0.003 V of margin at +FS.
     - high
     - The cascodes are three times as wide and the replica resistor is
       268k, which gives 0.049 V at ff_hot and 0.293 V at tt. The
       full-scale error at ff_hot fell from 0.524 % to 0.227 %.
     - row ``fold_cascode_margin`` (at least 0.03 V, func bench, every
       corner), trim row ``gain_err_g80`` at ff_hot,
       ``doc/failures/fcsum_cascode_headroom.rst``
   * - R16
     - A two-period range hold is too short.
     - medium
     - *not built*: the range hold of at least 0.3 ms.
     - the func bench prints ``ripple_after_range_uv`` without a hold
   * - R17
     - Some benches break the verification rules.
     - medium
     - The startup bench now runs with CLK running and the RRL enabled from
       power-up, and prints the settling of the bias, the output common mode
       and both Gm3 common modes. *not built*: the holding source in
       ``benches/held_clock.spice`` and ``benches/noise.cir`` is still there,
       and rrl_ie is still clocked by ideal pulses.
     - rows ``startup``, ``startup_output_cm``, ``startup_gm3_output_cm`` and
       ``startup_gm3_input_cm``, ``tests/test_post.py``
   * - R18
     - The ripple row needs uV accuracy that was never shown, and CI ran more
       ngspice processes than cores.
     - high
     - The configurations run one after another, each signoff run on every
       core, and ``.ci/run`` prints its wall time and the CPU-minutes that
       ngspice used. ``make ripple-tolerance`` reruns one ripple run at
       reltol 1e-4 and 1e-5. *not run*: the comparison itself.
     - the CI log, ``tests/test_tolerance.py``
