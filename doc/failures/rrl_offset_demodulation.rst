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
offset within 0.1 uV (Output step at every chopper edge, section 5).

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

The table below gives the prototype runs of sample 9. Each is the deck of
the tt ripple run with the cells edited, run in ngspice with signoff's
start-up file (gm12 extracted, the other blocks schematic). Runs 0 and 1 are
on the cells of commit 6a519bd, runs 2 to 5 on those of commit 170f8ec. In
runs 3 to 5 the added devices were placed at the end of the deck, so that
every other device kept its mismatch draw.

=====  ====================================================  =========  =========
No.    Change                                                Gain 80    Gain 16
=====  ====================================================  =========  =========
0      as built (Gm4 40k degeneration, Cint 40 pF)           -70.7 uV   -90.5 uV
1      Gm4 degeneration 390k, Cint 10 pF                     -18.0 uV   -37.9 uV
2      Gm4 without degeneration, 16 uS a side                -127.5 uV  -141.3 uV
3      as 2, 500k in each Gm4 gate, 20 pF across (8 kHz)     -19.5 uV   -34.8 uV
4      as 2, a second 16 uS pair on the summing nodes        17.6 uV    3.3 uV
5      two pairs of 9.3 uS on the two plates of Cint         14.0 uV    -1.0 uV
=====  ====================================================  =========  =========

Attempt 1 cuts the added offset by 2.6 and 3.2 times, and leaves the RRL-off
ripple of 11.9 mV reduced by 29.6 dB, as before. Fewer than four times,
because the pair's own 1/gm (62.5k) stays in series with the degeneration.

Attempt 2 doubles gm4 for a faster RRL after a range hold, and the added
offset grows to -135.0 uV (gain 80) and -133.5 uV (gain 16), against RRL-off
offsets of 7.5 and -7.9 uV in the same run.

Attempt 3 is a low-pass between the control nodes and the Gm4 gates (ideal
resistors and capacitor in the prototype). It cuts the added offset only 5.2
and 4.9 times, to -26.0 and -27.2 uV. The step is not the only part of the
control voltage. The same current ramps a 6 mV triangle on Cint, in
quadrature with CH2, and the low-pass delays it. At 40 kHz an 8 kHz corner
keeps a fifth of the triangle's fundamental and turns it by 79 degrees, so
that part now lies in phase with CH2 and is demodulated in turn. A lower
corner would cost RRL phase (17 degrees at a 2.5 kHz crossover for 8 kHz),
and the resistors add about 4 nV/rtHz at the input at 20 kHz (4kT of 1 Mohm
filtered at 8 kHz, times 16 uS over 203 uS, an estimate that was not run).

Attempts 4 and 5 remove the cause. The voltage across Cint is the integral
of the demodulated current alone, while the step that finite gm3 leaves
appears on both of its plates alike. A second pair on the summing nodes,
equal to the pair on the control nodes and wired so that the two add
control minus summing node, makes Gm4 read the Cint voltage. The step then
cancels to the mismatch of the two pairs and the charge on the summing-node
parasitics. Attempt 4 keeps 16 uS a pair, which puts another 1 uA into each
fold node, and NMOS sinks (W 1, L 4 in the prototype) take it out again.
Attempt 5 keeps the 2 uA of Gm4 in all and splits it into two 1 uA tails,
with pairs of W 48 L 4 at 9.3 uS a side (rrl_gain bench, tt, commit
ac796a2, 2.94 kHz chain crossover).

4 Fix
-----

Attempt 5 went into the cell first (commit ac796a2). It met this row, but
the RRL at 9.3 uS a pair had not settled from the func bench's full-scale
step when RANGE changed, and missed the ripple-after-range row with 31.2 uV
at ss_cold (Ripple after a range change, section 3). The cell now holds attempt 4 (commit
14d9675): pairs of W 32 L 4 on 2 uA tails, 16 uS a side, and a 1 uA sink of
W 4 L 16 on IP_RRL at each fold node. The rrl_gain bench at tt gives
16.1 uS and a 5.08 kHz chain crossover, and the rrl cell draws 14.1 uA
(limit 20 uA).

Placed in the cell, the new devices shift the mismatch draws of the blocks
that follow rrl in the netlist, so the ten-sample runs below, not the
prototypes, are the figures of record. They are the ripple bench over its
ten tt samples (gm12 extracted, the other blocks schematic,
``signoff sim signoff/vasel.toml ripple --corner tt``), offsets with the
RRL on, in uV.

======  =========  =========  =========  =========
Sample  ac796a2    ac796a2    14d9675    14d9675
        gain 80    gain 16    gain 80    gain 16
======  =========  =========  =========  =========
1       10.3       -7.0       9.5        3.2
2       -7.9       8.0        -15.7      -14.9
3       -13.7      -4.7       -19.5      -18.0
4       3.5        11.4       1.5        12.6
5       -1.1       -3.1       -14.5      -9.7
6       8.1        11.6       2.7        4.1
7       7.0        -2.8       12.7       17.1
8       -5.5       -14.4      -7.2       -9.0
9       11.3       11.1       13.7       12.0
10      9.7        5.9        6.9        17.0
======  =========  =========  =========  =========

On ac796a2 the worst is 14.4 uV on sample 8 against the 50 uV limit, and
the RRL moves no sample's offset by more than 16.6 uV (gain 80) and 9.1 uV
(gain 16) from its RRL-off value in the same run. On 14d9675 the worst is
19.5 uV on sample 3, and the RRL moves no offset by more than 16.3 uV
(gain 80) and 12.9 uV (gain 16). The ripple reduction is 8.5 dB on sample 8
in the ac796a2 run (21.0 dB on sample 4, 28.96 dB on sample 9) and 14.3 dB
on sample 8 in the 14d9675 run (18.6 dB on sample 4, the other eight at
least 30.3 dB). The edge steps of Output step at every chopper edge still
set it.
