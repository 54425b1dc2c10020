Model ripple with the RRL on
============================

Failure
-------

The model row holds the model's 40 kHz output ripple within 3 dB of the
transistors', worse of RRL off and RRL on, on four samples at every corner.
With the RRL off the model agrees within 0.05 dB. With the RRL on it reads
0.47, 4.03, 0.88 and 1.47 uV on tt samples 1 to 4 against 2.63, 7.42, 0.76
and 4.19 uV, so the row reads 14.92, 5.29, 1.28 and 9.08 dB (clean-clone CI of
commit 4cbbd3a, schematic with gm12 extracted).

Mechanism
---------

The RRL-on line is the sum of three small terms, each of which must be right
in size and in phase: a square wave from the difference between the output
steps at the P1 rise and the P1 fall, a triangle from the DC error current at
the integrator input, and the 40 kHz part of the 80 kHz parabola that the CB1
imbalance makes through the Cint triangle. The model bench measures the first
with single chopper edges on a held clock, with a current on the fold nodes
in place of Gm4 that nulls the chopped offset, and takes the Cint triangle
from the CB1 imbalance at DC. It carries no error current (a 5 CPU-minute run
per sample at reltol 1e-6, which CI cannot afford).

Folded over the period, the odd part of the transistor output (the part that
makes the 40 kHz line) shows both terms. On tt sample 2 it is a ramp of 10 uV
peak to peak and a square of about 9 uV peak to peak. A ramp of 10 uV needs
2 Cs dV/T = 6.4 pA at the integrator, and the rrl run of the same sample reads
7.2 pA. On tt sample 4 it is a ramp of 10 uV alone.

The transistor figure itself is not resolved at the bench's default
tolerance. The period means of the RRL-on output wander by 1 to 7 uV from one
period to the next, which a one-period window reads as 40 kHz. On tt sample 2
the ripple bench's one-period figure is 16.0 uV, the mean over four periods
9.2 uV, and a run at reltol 1e-5 and a 50 ns step 6.9 uV in both windows. The
model bench therefore reads both runs over four periods.

The table gives the RRL-on line on the four tt samples. The transistor runs
are the model bench's timeline on the CI headers of 6c81ed3, read over the
four periods before 0.675 ms. Model A is the bench as built, model B adds the
error current of each sample's own rrl run at reltol 1e-6.

=======  ==========  ==========  ========  ========  ==========  ========
Sample   Default     1e-5, 50 ns Model A   Model B   I_e (pA)    CB1 (nA)
=======  ==========  ==========  ========  ========  ==========  ========
1        2.49 uV     2.98 uV     0.48 uV   1.93 uV   -3.27        4.5
2        9.20 uV     6.94 uV     4.05 uV   4.31 uV   -7.21       24.0
3        0.88 uV     0.52 uV     3.68 uV   3.38 uV    0.99      -18.0
4        4.76 uV     2.32 uV     0.94 uV   1.48 uV   -2.66       22.6
=======  ==========  ==========  ========  ========  ==========  ========

Attempts
--------

==  ==========================================================  ===========================
#   Change                                                      Worst RRL-on error, tt 1-4
==  ==========================================================  ===========================
1   Edge charge from held-clock edges with the offset nulled,    14.3 dB (sample 1) against
    no error current                                             the default transistor run
2   Error current of each sample from the rrl run at reltol     12.4 dB (sample 3)
    1e-6 with the blocks ahead of it tied off for the draws
3   Transistor side at reltol 1e-5 and a 50 ns step, model B    16.3 dB (sample 3), 3.8 to
                                                                4.1 dB on samples 1, 2, 4
==  ==========================================================  ===========================

Samples 1, 2 and 4 come within about 4 dB once both the error current and the
tight tolerance are in. Sample 3, the largest offset (1.78 mV), reads 3.4 uV
on the model against 0.5 uV: its two edge steps (13.1 and 2.3 uV at the first
trial current, 4.5 and 1.1 uV at a trial current near its null) showed that
the step is not linear in the nulling current over 80 nA. The bench now runs
a second pair of edges at the null when the first trial is more than 30%
away from it, and sample 3 then reads 0.88 uV against 0.76 uV (1.28 dB) in
the CI of 4cbbd3a. The bench's error current stays at zero.

Status
------

model_ripple stays in signoff/pending with its best figure. The RRL-off
comparison, which carries the model's chopped offset, loop gain and Miller
capacitance, is met on every sample run. The RRL-on comparison needs the
transistor side at the 1 uV tolerance and the error current per sample, which
together cost about 15 CPU-minutes a sample, or a cheaper way to resolve both.

Runs
----

Transistor runs at the default tolerance: clean-clone CI of 6c81ed3, ripple
bench, tt samples 1 to 4. Tight runs, error current, CB1 imbalance and edge
steps: the model bench's decks on the same headers and netlists, run one at a
time from build/model_dev (not committed), 450 to 560 s each at reltol 1e-5
and 311 to 350 s each at reltol 1e-6.
