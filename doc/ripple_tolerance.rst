Ripple bench tolerance
======================

1 Setting
---------

The ripple bench runs at the default reltol of 1e-3 with a largest step of
200 ns. A setting of this bench is accepted only where its figures at
40 kHz agree within 1 uV with a run at reltol 1e-5 on the smallest-offset
sample at tt.

2 Comparison
------------

The comparison below was made on tt sample 5, the sample with the smallest
RRL-off ripple (1593 uV at gain 80) and the smallest RRL-on offset of the
ten. Its run folder came from ``signoff sim signoff/vasel.toml ripple
--corner tt`` on the cells of commit 1e8b572 with the long clkgen keeper
(gm12 extracted, every other block schematic). ``make ripple-tolerance``
ran the same deck again at reltol 1e-4 and 1e-5 with a 50 ns largest step
and signoff's start-up file. The first column is the bench as it is set.

==================  ===============  ===============  ===============
Figure (uV)         1e-3, 200 ns     1e-4, 50 ns      1e-5, 50 ns
==================  ===============  ===============  ===============
RRL off, gain 80    1593.33          1593.64          1593.65
RRL on, gain 80     2.478            2.922            2.644
RRL off, gain 16    1519.12          1519.07          1519.07
RRL on, gain 16     3.112            2.638            2.638
Offset, gain 80     3.052            3.044            3.043
Offset, gain 16     -2.098           -2.178           -2.178
Edge step, gain 80  55.34            56.09            56.74
Edge step, gain 16  124.99           124.43           124.43
==================  ===============  ===============  ===============

Every 40 kHz figure of the bench as set is within 0.47 uV of the reltol
1e-5 run (RRL on at gain 16), so the setting passes the 1 uV rule. The
edge steps are a diagnostic of the folded waveform, not a 40 kHz figure,
and differ by up to 1.4 uV.

An earlier comparison on tt sample 1 of the cells of commit 08b5991, whose
RRL-on ripple was about 170 uV, found the default reltol 1.30 uV away from
reltol 1e-5, and the bench ran at reltol 1e-4 until this comparison. At
that time the default reltol could not be used at a 200 ns step in any
case, because the divider's held slave flipped within one step
(``doc/failures/support_clkgen_keeper_flip.rst``).

3 Other transient benches
-------------------------

The func, trim, rrl_loop and idle benches run at the default reltol and a
200 ns largest step as well. The func bench at that setting, on the same
cells, read the figures below against the run at reltol 1e-4 and a 50 ns
step that the results table of the README quotes as run A (ss_cold and
ff_hot). The trim bench at tt read 0.1169% and 0.0159% at a 200 ns step
against 0.1170% and 0.0158% at a 50 ns step (nominal sample, code 8 in
both).

===========================  ============  ==================
func figure                  1e-3, 200 ns  1e-4, 50 ns (run A)
===========================  ============  ==================
fs_error_pct, ss_cold        0.835         0.835
fs_error_pct, ff_hot         0.243         0.242
fold_cas_margin_v, ff_hot    0.0434        0.043
===========================  ============  ==================

4 Cost
------

The runs of the comparison took the following times on one core each,
with the other cores of the machine busy.

==============  ===============  =================
Setting         Time points      Analysis time (s)
==============  ===============  =================
1e-3, 200 ns    19146            146
1e-4, 50 ns     83427            593
1e-5, 50 ns     153480           916
==============  ===============  =================

The ripple bench runs ten samples at each of three corners, so the setting
saves about 220 CPU-minutes in a whole run of the vasel configuration
against reltol 1e-4.

5 Other samples
---------------

The rule was checked on the smallest-offset sample alone, and it does not
hold on every sample. The model bench's transistor run (range 80, RRL on from
50 us, read before 0.675 ms) was repeated at reltol 1e-5 and a 50 ns step on
four tt samples of the CI headers of commit 6c81ed3. At the default reltol
the period means of the RRL-on output wander by 1 to 7 uV from one period to
the next, which a one-period window reads as a 40 kHz line. At reltol 1e-5
the one-period and four-period figures agree within 0.01 uV.

======  ===========================  ==============================  =====================
Sample  Ripple bench, one period     Default reltol, four periods    1e-5, 50 ns, both
======  ===========================  ==============================  =====================
1       3.40 uV                      2.49 uV                         2.98 uV
2       16.01 uV                     9.20 uV                         6.94 uV
3       0.72 uV                      0.88 uV                         0.52 uV
4       4.66 uV                      4.76 uV                         2.31 uV
======  ===========================  ==============================  =====================

The RRL-off lines of the same runs agree within 0.3 uV in 5700 to 15900 uV.
The ripple bench's one-period figure is the larger on all four samples, so
the ripple_reduction rows, which divide by it, read low on them. The
model bench reads both its runs over four periods. Each tight run took 450
to 560 s on one core.
