Ripple after a range change
===========================

1 Design
--------

A RANGE edge at full scale moves each output by about 0.8 V, and the step
passes through Cs and CB1 into the integrator. The clock generator raises
HOLD for a fixed count of chopper periods after either RANGE edge. While
HOLD is high, series gates between CB1 and CH3 leave the summing nodes
floating, so Cint keeps its charge, and a gate across the CB1 drains takes
the differential current. The count comes from a capacitor ratio (0.56 pF
timer, 40 fF share capacitor). The hold lasts 0.320 ms after either RANGE
edge at tt, ss_cold and ff_hot alike, against the 0.3 ms that the review
asks for (support_clkgen_guard bench, cells of commit 170f8ec, schematic).

The func bench holds negative full scale of range 80 from 0.6 ms, changes
the range at 1.0 ms, and prints the 40 kHz ripple over two periods from
0.2 ms after the change (inside the hold) and over four periods from 0.5 ms
after it. Row ripple_after_range holds the second figure at the 11 uV RRL-on
floor of the ripple row.

2 Failure
---------

Every figure below is from the func bench on the nominal sample, with gm12
extracted and the other blocks schematic
(``signoff sim signoff/vasel.toml func``). The first line is the
``signoff run`` of commit 6a519bd recorded in the README. Earlier trials
without a hold (36.8 to 84.2 uV) and with a 0.52 ms hold that ended inside
the window (40.1 to 221.9 uV) were made on cells whose commit was not
recorded, and are not repeated here.

==============================================  =======  ========  ========  ==========  ========
Cells                                           Hold     ss_cold   tt        ff_hot      In hold,
                                                                                         ss_cold
==============================================  =======  ========  ========  ==========  ========
6a519bd, Gm4 one pair, 40k degeneration         0.37 ms  46.8 uV   14.6 uV   3.5 uV      not kept
170f8ec, Gm4 one pair, 16 uS a side             0.32 ms  0.44 uV   not run   not run     7.8 uV
ac796a2, Gm4 two pairs, 9.3 uS a side           0.32 ms  31.2 uV   6.8 uV    1.40 uV     355.6 uV
14d9675, Gm4 two pairs, 16 uS a side            0.32 ms  0.38 uV   0.68 uV   not run     17.1 uV
==============================================  =======  ========  ========  ==========  ========

The ac796a2 runs give 150.0 uV inside the hold at tt and 39.8 uV at ff_hot,
the 14d9675 run 2.1 uV at tt.

3 Mechanism
-----------

The deck of the ac796a2 run at ss_cold was run again to 1.3 ms in ngspice
with signoff's start-up file, with the control and summing nodes and the
drain currents of both Gm4 pairs saved. The table gives means over one
chopper period from each start time.

========  ==============  ===============  ================
Start     Cint voltage    Gm4, FA - FB     Output ripple
========  ==============  ===============  ================
0.900 ms  3.077 mV        24.54 nA         3010.0 uV
0.975 ms  1.399 mV        11.16 nA         889.4 uV
1.100 ms  1.133 mV        9.04 nA          487.6 uV
1.200 ms  1.133 mV        9.04 nA          355.7 uV
1.275 ms  1.133 mV        9.04 nA          355.6 uV
========  ==============  ===============  ================

The RRL has not settled from the full-scale input step at 0.6 ms when RANGE
changes 0.4 ms later. The Cint voltage falls from 3.08 to 1.40 mV in 75 us,
a time constant of 95 us, which matches the 1.65 kHz RRL crossover that the
rrl_loop bench gives at ss_cold for these cells (1/(2 pi 1.65 kHz) is
96 us). The hold then freezes Cint at 1.133 mV within 1 uV for its whole
length, and the correction still missing is the 356 uV that stands through
the hold. It decays again only after the hold ends, 0.18 ms before the
window. The ripple inside the hold is therefore not a range-dependent part
of the chopped error, as an earlier version of this note read it, but what
is left of the input step.

The single pair of 16 uS (170f8ec) was faster, had settled to 7.8 uV by the
range change, and met the row with 0.44 uV. In ac796a2 the second pair on
the summing nodes (Offset that the RRL adds through CH2, section 3) kept the
2 uA of Gm4 in all, so each pair had 9.3 uS, and the RRL was as slow as with
the degenerated pair.

4 Attempts
----------

=====  ===============================================================  ===========
No.    Cells                                                            ss_cold
=====  ===============================================================  ===========
1      hold 0.37 ms, one degenerated pair (6a519bd)                     46.8 uV
2      hold 0.32 ms, one pair of 16 uS (170f8ec)                        0.44 uV
3      hold 0.32 ms, two pairs of 9.3 uS (ac796a2)                      31.2 uV
4      as 3, pairs of 16 uS on 2 uA tails, 1 uA NMOS fold-node sinks    0.37 uV
=====  ===============================================================  ===========

Attempt 4 is a prototype on the deck of the ac796a2 run at ss_cold, with
the cells edited and the well estimates of the Gm4 tails left at 61 fF. It
gives 17.0 uV inside the hold. Attempt 2 meets the row but misses the offset
row by almost three times (141 uV on tt sample 9, Offset that the RRL adds
through CH2, section 3). Attempt 3 (ac796a2) and attempt 4 in the cell
(14d9675) meet the offset row with 14.4 and 19.5 uV, worst of ten tt
samples.

5 Fix
-----

The RRL must be faster after a full-scale step, which needs more gm4 at the
same Cint. Attempt 4 doubles the Gm4 current, and its sinks hand the extra
1 uA back before it reaches the fold nodes, so the fold cascodes keep their
current. It is in the cell (commit 14d9675). The rrl_gain bench at tt gives
it 16.1 uS a side and a 5.08 kHz chain crossover, and the noise bench at tt
18.70 nV/rtHz (18.22 on ac796a2), both on the schematic. The rrl_loop bench
at ss_cold gives 87.4 degrees of phase margin at 2.86 kHz (87.3 degrees at
1.65 kHz on ac796a2). The func bench on 14d9675 was run at ss_cold and tt,
not at ff_hot, so the row stays listed until that run is made.
