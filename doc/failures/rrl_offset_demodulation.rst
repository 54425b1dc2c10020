Offset that the RRL adds through CH2
====================================

1 Failure
---------

The input-referred offset with the RRL on reached 90.5 uV on tt sample 9
against a limit of 50 uV, while the offset of the same sample with the RRL
off was 15.5 uV (gain 80) and -13.9 uV (gain 16). The following table gives
the ten tt samples of the ripple bench, from the whole run of commit 6a519bd
(gm12 extracted, the other blocks schematic), each offset averaged over one
chopper period at the end of its window.

======  ==============  =============  ==============  =============
Sample  Off, gain 80    On, gain 80    Off, gain 16    On, gain 16
======  ==============  =============  ==============  =============
1       -5.7            3.6            1.8             -0.2
2       -13.1           31.7           2.0             40.1
3       -22.7           69.1           -19.7           61.1
4       -1.0            -15.5          18.8            -1.5
5       12.3            66.3           -3.4            66.8
6       9.9             -8.3           2.1             -11.5
7       11.6            -67.1          0.2             -70.5
8       -16.7           -27.0          -16.2           -33.2
9       15.7            -70.7          -13.6           -90.5
10      25.4            -14.0          19.6            -5.6
======  ==============  =============  ==============  =============

Offsets are in uV. With the RRL off every sample stays within 25.4 uV, so
the larger part of the RRL-on offset is made by the RRL itself. The edge
step at the output is not its cause, because halving the step left every
offset within 0.1 uV (the core_edge_step note, section 5).

2 Mechanism
-----------

The deck of tt sample 9 was run again in ngspice with signoff's start-up
file, with zero-volt sources in the Gm4 drains and in the four CH3 switches
and the Gm4 inputs, fold nodes and summing nodes saved. It reproduced the
signoff figures within 0.05 uV. Note that the same deck without the start-up
file (``ngbehavior=hsa``) draws another mismatch sample.

Each CB1 load and its sink differ by about 12.7 nA on this sample, with
opposite signs on the two sides, because the common-mode loop trims only
their sum. That current leaves the buffer nodes as DC, and CH3 commutates it
into the summing nodes as a square wave at 40 kHz (-25.4 nA differential in
P1 and +22.3 nA in P2). The integrator's virtual ground holds only to the
current over gm3, so the summing nodes step by about 4 mV at every CH3 edge
(-2.7 mV in P1 and +1.3 mV in P2), and Cint carries that step onto the Gm4
inputs: the control voltage jumps by +2.4 mV within 1.5 us of the P1 edge
and by -2.6 mV after the P2 edge, on top of the 6 mV triangle that the same
current ramps on Cint.

Gm4 turns this square into a current at the fold nodes that is in phase
with CH2. CH2 demodulates it to DC, and the main loop balances it with an
input offset. The Gm4 differential current, averaged against the CH2 phase
(the mean of I4 times +1 in Q1 and -1 in Q2), reads the following.

==================  =========  =========  ==============================
Window              Offset     I4 mean    I4 against the CH2 phase
==================  =========  =========  ==============================
RRL off, gain 80    15.5 uV    -3.0 nA    0.000 nA
RRL on, gain 80     -70.7 uV   268.8 nA   -14.5 nA
RRL off, gain 16    -13.9 uV   -3.0 nA    -0.001 nA
RRL on, gain 16     -90.5 uV   263.9 nA   -14.3 nA
==================  =========  =========  ==============================

The offset that the RRL adds (-86.1 uV and -76.6 uV) is the demodulated
current over 168 uS and 187 uS, near the Gm1 transconductance (203 uS at tt
in the gm12_ratio bench of the gm12 configuration). The added
offset is therefore about gm4 times the CB1 mismatch over gm3 and Gm1, the
same in both ranges, as seen.

3 Attempts
----------

The offset falls with gm4 at a fixed ratio of gm4 to Cint, which keeps the
RRL's crossover. The table below gives the prototype runs of sample 9 (deck
of the same run with the cells edited, ngspice with signoff's start-up
file).

=====  =================================================  ==========  ==========
No.    Change                                             Gain 80     Gain 16
=====  =================================================  ==========  ==========
0      as built (Gm4 40k degeneration, Cint 40 pF)        -70.7 uV    -90.5 uV
1      Gm4 degeneration 390k, Cint 10 pF                  -18.0 uV    -37.9 uV
=====  =================================================  ==========  ==========

Attempt 1 cuts the added offset by 2.6 and 3.2 times, and leaves the RRL-off
ripple of 11.9 mV reduced by 29.6 dB, as before. Fewer than four times,
because the pair's own 1/gm (62.5k) stays in series with the degeneration.
