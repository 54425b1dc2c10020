Held slave flipped within one time step
=======================================

1 Failure
---------

With the ripple bench at the default reltol and a 200 ns largest step, two
of the ten tt samples slipped chopper periods. In each, two P1 periods read
19.11 and 18.39 us in place of 25 us (sample 6 from 439.5 us, sample 3 from
789.5 us), so the divider ran half a chopper period shifted from then on.
Nothing else happened at those times. The same pair of periods (19.1 and
18.4 us) was read after clock gaps on tt sample 2 in the clockstop trials
of design review case R22.

2 Mechanism
-----------

Sample 6 was run again to 470 us with the clkgen nodes saved. CLK was low,
so the slave was held by its keeper and the master was swinging up through
its tristate inverter. The accepted points around the flip read as follows.

==========  ======  ======  ========  =====  ======
Time (us)   CLK     master  masterb   slave  slaveb
==========  ======  ======  ========  =====  ======
458.547     0.00    0.98    3.28      0.00   3.30
458.639     0.00    1.03    3.26      3.05   0.02
458.684     0.00    0.89    3.29      3.46   -0.01
==========  ======  ======  ========  =====  ======

The slave, which carries 1 pF, rose by 3.05 V in one 92 ns step with no
input that could drive it. The keeper's pull-up was W 4 um L 0.5 um, some
fifty times its pull-down, so that the slave comes up high when an
operating point falls back on gmin stepping. A trapezoidal step of 92 ns
needs about 66 uA to move 1 pF by 3.05 V, which that pull-up gives with its
gate low. The equations of one long step therefore have a second solution,
in which the latch has already flipped, and Newton found it. The master
then followed the new slave back down. Every other device that drives a
state node is long (about 3 uA), so only the slave could do this.

3 Fix
-----

The keeper's pull-up is now W 1 um L 20 um (about 3 uA) and its pull-down
three W 0.42 um L 20 um devices in series (about 1 uA). In one 200 ns step
the keeper can move the slave by about 0.3 V, well short of the restoring
stage's trip point, so no step has a flipped solution. The ratio of three
still puts the slave high in the held-clock operating points.

4 Results
---------

The table below gives the runs with the long keeper. The ripple runs are
at the default reltol and a 200 ns largest step, and the held-clock runs
read the slave from the operating point of the loop and cmfb benches.

=====================================  ==============  ============================
Run                                    Corner          Result
=====================================  ==============  ============================
ripple, ten samples                    tt              0 slipped periods
ripple, ten samples                    ss_cold         0 slipped periods
ripple, ten samples                    ff_hot          0 slipped periods
loop and cmfb operating point          tt              slave 3.300 V, master 0 V
loop and cmfb operating point          ss_cold         slave 3.000 V, master 0 V
loop and cmfb operating point          ff_hot          slave 3.600 V, master 0 V
noise, loop and cmfb                   three corners   18.35 to 19.02 nV/rtHz,
                                                       88.5 and 90.2 deg worst
=====================================  ==============  ============================

The new devices change the order of the mismatch draws, so the samples of
outab and fbnet, which follow clkgen in the netlist, are new draws. The
chopped offsets of gm12 and fcsum are unchanged (tt sample 5 reads 1593 uV
of RRL-off ripple before and after).

The figures come from ``signoff sim signoff/vasel.toml`` runs of ripple
(three corners), loop, cmfb and noise on commit 1e8b572 with the new
keeper, gm12 extracted and every other block schematic. The slipping runs
are the same ripple bench with the old keeper.
