Divide-by-two slipped chopper periods at long time steps
========================================================

1 Design
--------

The divide-by-two is a master-slave pair whose state nodes each carry a
1 pF MIM capacitor and are charged by tristate inverters with long data
devices (L 20 um). A state node swings from 10% to 90% in 0.6 to 1.2 us,
so the transient step control follows every transition. The master follows
the inverse of the slave while CLK is low, and the slave takes the master's
value while CLK is high. Each node is held by a clocked keeper, so no
ratioed fight occurs. CHOP is taken from the slave while CLK is low and
from the master while CLK is high, with the consensus term of the two, so
that both CHOP edges follow the rising CLK edge by a few gate delays and
the slow nodes set no timing.

2 Cause
-------

The first cut used two static NAND latches with RC-delayed non-overlapping
enables. At the default reltol of 1e-3 it toggled on both CLK edges or put
short pulses on CHOP, most at ff_hot, which every amplifier bench counted
as slipped chopper periods.

The waveform of the first cut at ff_hot with a 200 ns maximum step shows
the mechanism. Through the CLK edge at 39.5 us the solver takes steps of
about 2 ns, while the latch nodes, with a few fF each, have time constants
of tens of ps. The trapezoidal rule then rings from point to point. The
Schmitt output reads 0.46, -0.18, 0.13 and -0.09 V on successive points,
and the held slave jumps to 3.32 and 3.80 V for two points while masteron
is at most 0.15 V and slaveon is 0 V, before it rings back to 0 V. CHOP
carries a 2.5 ns pulse, and the correct toggle follows 7 ns later.

The following table gives the slipped periods of the first cut in the
clkgen block deck (two copies powered up against opposite CLK phases,
1 ms, counted from 60 us by the chopper slip counter of the amplifier
benches).

=====================================================  ========  ===============
Setting                                                 Corner    Slips (copies)
=====================================================  ========  ===============
maximum step 200 ns, default reltol                     tt        0, 0
maximum step 200 ns, default reltol                     ff_hot    72, 71
maximum step 50 ns, default reltol                      ff_hot    58, 61
maximum step 200 ns, chgtol 1e-16                       ff_hot    53, 54
maximum step 200 ns, reltol 1e-4 (66885 time points)    ff_hot    0, 0
maximum step 200 ns, 0.5 pF on each latch output        ff_hot    0, 0
=====================================================  ========  ===============

The run at reltol 1e-4 needs 3.2 times the time points of the run at 1e-3
(20932). The charge tolerance is not the cause, since a hundredfold tighter
chgtol leaves most slips. Capacitance on the four latch outputs alone
removes them, which locates the fault in the latch nodes.

3 Earlier attempts
------------------

Three earlier designs failed in turn, all at a 50 ns maximum step.

1. A transmission-gate flip-flop with ck and ckb one inverter apart raced
   through both latches while ck and ckb were both low, at tt and ss_cold.
2. A clocked-inverter flip-flop lost its held state at ff_hot when the
   charge of the inner node of the hold stack was shared onto the output.
3. The static NAND latches of the first cut, which needed reltol 1e-4 in
   every bench.

4 Fix and results
-----------------

The slow-node divider was run in the same block deck. The following table
gives its slipped periods.

=======================================  ========  ===============
Setting                                   Corner    Slips (copies)
=======================================  ========  ===============
data devices L 8 um, step 200 ns          ss_cold   0, 0
data devices L 8 um, step 200 ns          ff_hot    0, 0
data devices L 20 um, step 200 ns         tt        0, 0
data devices L 20 um, step 200 ns         ss_cold   0, 0
data devices L 20 um, step 200 ns         ff_hot    0, 0
data devices L 20 um, step 1 us           ff_hot    0, 0
=======================================  ========  ===============

With L 8 um the nodes swung in 0.25 to 0.5 us, under three maximum steps,
so the data devices were lengthened to L 20 um. The runs of 1 ms take
about 17,000 time points at each corner. The support_clkgen bench now runs
at a 200 ns maximum step with no tolerance option, and its rows pass at
tt, ss_cold and ff_hot, and at the crossings ff_hot at 3.0 V and ss_cold
at 3.6 V. The amplifier's idle bench at tt and ff_hot and
the nominal ripple run at ff_hot count no slipped period (signoff sim on
the vasel configuration, which keeps its 50 ns maximum step).

5 Held clock
------------

With CLK held low the slave holds its state through its keeper, so the
operating point has two solutions. In the whole amplifier the direct
Newton solution of the operating point fails at every corner, even with
every node of clkgen set, and ngspice falls back on gmin stepping, which
drops node sets. With equal keepers and restoring stages the slave then
ended at 1.39 V at ss_cold and at 0 V at ff_hot in the loop bench. A keeper
pull-up of W 2 um L 1 um with a weak restoring pull-up (W 0.42 um L 2 um)
put the slave high in five of six loop and cmfb runs, and cmfb at ff_hot
still ended at 1.29 V. A pull-up of W 4 um L 0.5 um with a restoring stage
of W 2 um and 0.42 um at L 4 um puts it high in the loop, cmfb and noise
benches at all three corners, with or without the node sets. The node sets
of the held-clock benches stay for runs in which Newton converges directly. That short pull-up later flipped the held slave within one long time
step of the ripple bench, and the keeper is now made of long devices with
a ratio of three (``support_clkgen_keeper_flip.rst``).

The figures are from the schematic: the clkgen block deck and operating
points of the loop, cmfb and noise benches run under /tmp, and signoff sim
runs of support_clkgen, idle and ripple.
