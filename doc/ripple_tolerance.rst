Ripple bench tolerance
======================

1 Setting
---------

The ripple bench runs with ``.options reltol=1e-4`` and a largest step of
50 ns. A setting of this bench is accepted only where its figures at 40 kHz
agree within 1 uV with a run at reltol 1e-5 on the smallest-offset sample
at tt.

2 Comparison
------------

The comparison below was made on tt sample 1, the smallest-offset sample of
the ten (3.6 uV at gain 80). Its run folder came from ``signoff sim
signoff/vasel.toml ripple --corner tt --samples 2`` on the cells of commit
08b5991 (gm12 extracted, every other block schematic), and ``make
ripple-tolerance`` ran the same deck again at reltol 1e-4 and 1e-5 with
signoff's start-up file. The first column is the bench as it was then, at
the default reltol of 1e-3.

==================  ============  ============  ============
Figure (uV)         reltol 1e-3   reltol 1e-4   reltol 1e-5
==================  ============  ============  ============
RRL off, gain 80    6894.25       6894.58       6894.47
RRL on, gain 80     170.49        169.17        169.19
RRL off, gain 16    6508.95       6508.86       6508.85
RRL on, gain 16     175.72        175.43        175.45
Offset, gain 80     3.620         3.607         3.608
Offset, gain 16     -0.212        -0.162        -0.162
Edge step, gain 80  267.08        266.93        266.92
Edge step, gain 16  247.37        247.19        247.23
==================  ============  ============  ============

At the default reltol the RRL-on ripple at gain 80 is 1.30 uV away from
the reltol 1e-5 run, so that setting fails the 1 uV rule. At reltol 1e-4
every figure is within 0.12 uV of the reltol 1e-5 run, and the bench was
set to it.

3 Cost
------

One run of this deck on one core took about 4 minutes at reltol 1e-3,
9.6 minutes at 1e-4 and 14.4 minutes at 1e-5. The ripple bench runs ten
samples at each of three corners, so the setting adds about 170
CPU-minutes to a whole run of the vasel configuration.
