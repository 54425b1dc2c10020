Dummy phases switched ahead of their main phases
================================================

1 Design
--------

Each phase driver sends its input through two stages to the phase and
through two stages to the complement that clocks the half-size dummies.
The phase passes two inverters (W 2/4 um, then 4/8 um into 0.3 pF). The
complement passes an always-on transmission gate (W 2/4 um) in place of
the first inverter, then one inverter (W 1.1/2.5 um into 0.1 pF). The gate
and the last inverter were sized so that both outputs cross 50% together at
tt, ss_cold and ff_hot.

2 Cause
-------

In the first cut the complement was the output of the first inverter and
drove the phase's own inverter, so it switched one stage early. With the
loads of the clkgen bench (0.3 pF on each phase, 0.1 pF on each complement)
it led by 1.21 ns at tt, against about 0.4 ns read from the amplifier's
waveforms in design review.

3 Measurement
-------------

At the default step control the crossings of the phases scatter by up to
2 ns from one CHOP period to the next, because the 200 ns maximum step
leaves only two or three time points on each edge. With reltol 1e-3 and
trtol 1 the P1 high time still spread over 2.5 ns. The timing bench
therefore adds a 1 GHz tone on a dummy RC, gated on for 100 ns after each
rising CLK edge, which holds the step near 50 ps while the phases switch.
The P1 high time then spreads over 0.03 ns, and a run takes about 30 s.

4 Attempts
----------

The following table gives the worst skew of the four phases at each step,
from the paced deck with the loads of the clkgen bench.

=========================================================  ========  ===========
Driver                                                      Corner    Skew (ns)
=========================================================  ========  ===========
first cut, complement one inverter ahead                     tt        1.21
gate W 0.42 to 2 um, last inverter W 0.7/1.4 um               tt        0.19 to 0.21
last inverter W 0.52/1.3 um                                   tt        0.017
last inverter W 0.52/1.3 um                                   ss_cold   0.121
last inverter W 0.52/1.3 um                                   ff_hot    0.087
same, cross-coupled inverters (W 0.42/0.84 um) on outputs     ss_cold   0.329
same, cross-coupled inverters (W 0.8/1.6 um) on outputs       ss_cold   0.429
all stages doubled, last inverter W 1.1/2.5 um                tt        0.017
all stages doubled, last inverter W 1.1/2.5 um                ss_cold   0.059
all stages doubled, last inverter W 1.1/2.5 um                ff_hot    0.047
=========================================================  ========  ===========

The falling edge of a phase is made by an NMOS and the rising edge of its
complement by a PMOS, whose ratio moves between ss_cold and ff_hot. The
spread over the corners scales with the stage delays, so doubling every
stage halved it. The cross-coupled inverters loaded both outputs and
widened the spread, and they were dropped. The faster drivers shortened
the P1/P2 dead time at ff_hot from 24.3 to 22 ns, so each dead-time
resistor was lengthened from 350 to 390 um.

With the watchdog and the range hold on P1, P1B and P2 the support_clkgen_timing
bench gives the following worst skews and high-time differences.

========  =========  =========  ====================
Corner    P (ns)     Q (ns)     P1/P2 high time (ns)
========  =========  =========  ====================
tt        0.024      0.015      0.025
ss_cold   0.039      0.057      0.045
ff_hot    0.057      0.047      0.025
========  =========  =========  ====================

The high-time figure is the worse of CLK at 40% and 60% duty. The figures
are from the schematic, in the paced clkgen deck run under /tmp and in the
support_clkgen_timing bench.
