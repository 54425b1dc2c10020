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
       ripple printed. The ripple bench runs at the default reltol and a
       200 ns largest step, whose 40 kHz figures on the smallest-offset tt
       sample are within 0.5 uV of a run at reltol 1e-5.
     - ripple row ``ripple_reduction`` and its stretch row, the 20 uV case in
       ``tests/test_post.py``, the ``rrl_ie`` block bench
   * - R4
     - With ideal switches the model's RRL-on ripple was about 30 dB below
       the transistors'.
     - high
     - The model carries I_e, Gm3's finite gain, the CH2N and CH2P edge
       charge and the main loop gain at fch from block benches. The bench
       measures the edge charge with the chopped offset nulled, and leaves
       I_e at zero, because its run at reltol 1e-6 costs 5 CPU-minutes a
       sample.
     - ``model_ripple`` on the model bench: RRL off within 0.05 dB, RRL on
       missed by 5.3 to 14.9 dB after three attempts, pending
       (``doc/failures/model_ripple_rrl_on.rst``). ``model_rrl_settling``
       and its fault ``sense_capacitor_small``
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
     - HOLD from clkgen opens the path from CB1 to CH3 and shorts the CB1
       drains for 0.37 ms after every RANGE edge, a count of chopper periods
       set by a capacitor ratio.
     - rows ``clk_range_hold`` of ``signoff/support.toml`` and
       ``ripple_after_range`` (func bench, every corner),
       ``doc/failures/rrl_range_hold.rst``
   * - R8
     - A stopped clock lets Cint ramp with no DC feedback and rails the
       output within about 0.3 ms.
     - medium
     - A clock watchdog in clkgen drops RUN 1.6 to 2.3 periods after the
       last CHOP edge and holds it low at power-up until CLK runs. RUN gates
       the RRL enable, which clears Cint while it is low.
     - rows ``clk_watch`` and ``clk_watch_stop`` of ``signoff/support.toml``,
       the clockstop bench and its rows ``clockstop_output``,
       ``clockstop_watchdog``, ``clockstop_restart`` and
       ``chopper_clockstop``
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
     - A step at every chopper edge sets the RRL-on floor. The core_edge
       bench traces it to two causes in fcsum, not to the Gm1 gates or the
       dummies: the Q1/Q2 overlap ties CSP to CSN across the cascode VGS
       mismatch, and CH2P hands each PMOS load to the other branch, which
       steps the cascode sources by the load mismatch over the cascode gm.
       The offset with the RRL on was found to come from the RRL instead:
       finite gm3 steps both plates of Cint at every CH3 edge, and CH2
       demodulates the Gm4 current of that step.
     - high
     - *partly built*: cascodes, loads and CH2 switches at four times the
       area or length, and each Miller capacitor split between the NMOS
       and PMOS cascode sources in the ratio of their gm, which brings the
       step to 23 to 237 uV on ten tt samples (ripple runs of 9dd31a6).
       Gm4 reads the voltage across Cint with a pair on each plate, which
       brings the RRL-on offset within 50 uV on every tt sample. The
       remaining step stays open after four recorded attempts. Blanking
       by fold-node and load shorts is dropped from the design (revision 3
       of the plan), because a fold-node short ties CSP and CSN through
       CH2N for the whole window, and a trial made the step larger (439 to
       3437 uV against 334 to 1439 uV on ten tt samples).
     - the core_edge rows of ``signoff/core.toml``, rows ``offset_rrl_on``
       and ``ripple_reduction``, ``doc/failures/core_edge_step.rst``,
       ``doc/failures/rrl_offset_demodulation.rst``
   * - R11
     - Blanking by a long CH2N/CH2P overlap adds an offset after the
       demodulator.
     - high
     - The CH2 overlap stays at 14 to 22 ns, and the core_edge bench shows
       that even this overlap moves 5 to 21 fC per edge on the ten samples.
       The fold-node and load shorts are dropped from the design, as in
       R10.
     - clock rows ``clk_overlap_fall`` and ``clk_overlap_rise`` (10 to 30
       ns), row ``core_edge_no_overlap``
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
     - The latch nodes carry 1 pF each, driven by long devices and held by
       keepers that switch only while their driver is off, and CHOP is
       retimed to the rising CLK edge. In the ripple bench at a 200 ns
       step and the default reltol the held slave still flipped within one
       step on two of ten tt samples, through its keeper's short pull-up.
       Every device that drives a state node is now long, and the ripple
       bench counts no slip on thirty runs. The held-clock benches set the
       divider with node sets, and the keeper's ratio brings the slave up
       high where gmin stepping drops them.
     - rows ``clk_divider`` and ``clk_duty`` at 200 ns, rows ``chopper_*``
       of ``signoff/vasel.toml`` (every transient bench at a 200 ns step and
       the default reltol), ``doc/failures/support_clkgen_divider.rst``,
       ``doc/failures/support_clkgen_keeper_flip.rst``
   * - R14
     - A chopper clock straight from the bench would break the I_e budget.
     - high
     - CLK stays at 2 fch with the divider. Each complement phase now comes
       through two stages from the same node, within 0.06 ns of its phase,
       and the P1 and P2 high times differ by at most 0.045 ns with CLK at
       40% and 60% duty. rrl_ie is clocked by clkgen and reads 3.18,
       2.12 and 4.49 pA worst at tt, ss_cold and ff_hot over ten samples
       (cells of 98df49b), with the Gm3 pair and loads sized for area and
       minimum hold gates.
     - rows ``clk_high_time``, ``clk_skew_p`` and ``clk_skew_q`` of
       ``signoff/support.toml``, row ``rrl_error_current``,
       ``doc/failures/rrl_error_current.rst``
   * - R15
     - The NMOS fold cascodes run out of headroom at ff_hot. The fold nodes
       follow the PTAT bias current to 0.69 V while the output NMOS gate
       falls to 0.84 V, and the func bench read -0.003 V of margin at +FS.
     - high
     - The cascodes are W 132, L 4 with a half-width replica over 268k,
       which gives 0.043 V at ff_hot and 0.289 V at tt (run of 6a519bd).
       gain_err_g80 at ff_hot reads 0.256 % in the same run.
     - row ``fold_cascode_margin`` (at least 0.03 V, func bench, every
       corner), trim row ``gain_err_g80`` at ff_hot,
       ``doc/failures/fcsum_cascode_headroom.rst``
   * - R16
     - A two-period range hold is too short.
     - medium
     - The hold lasts 0.320 ms at tt, ss_cold and ff_hot (at least
       0.3 ms), and Gm4 at 16 uS a pair settles the RRL from the func
       bench's full-scale step before the range changes.
     - row ``ripple_after_range`` (at most 11 uV),
       ``doc/failures/rrl_range_hold.rst``
   * - R17
     - Some benches break the verification rules.
     - medium
     - The startup bench runs with CLK running and the RRL enabled from
       power-up. The held-clock benches set the divider with node sets in
       place of the holding source. rrl_ie is clocked by clkgen.
       The gm12 wells come from its extraction, and the
       other source-tied wells and the MIM bottom plates are estimated in
       the schematics. The crossings are recorded in ``doc/crossings.rst``.
     - rows ``startup``, ``startup_output_cm``, ``startup_gm3_output_cm`` and
       ``startup_gm3_input_cm``, ``rrl_error_current``, loop, cmfb and noise
   * - R18
     - The ripple row needs uV accuracy that was never shown, and CI ran more
       ngspice processes than cores.
     - high
     - The configurations run one after another, each signoff run on every
       core, and ``.ci/run`` prints its wall time and the CPU-minutes that
       ngspice used. ``make ripple-tolerance`` reran the smallest-offset
       tt sample at reltol 1e-4 and 1e-5. With the long keeper the default
       reltol and a 200 ns step are within 0.5 uV of reltol 1e-5 at 40 kHz,
       and every transient bench runs at that setting.
     - the CI log, ``tests/test_tolerance.py``,
       ``doc/ripple_tolerance.rst``
