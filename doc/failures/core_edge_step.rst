Output step at every chopper edge
=================================

1 Design
--------

The summing stage demodulates at the sources of its NMOS cascodes (CSP, CSN)
and at the sources of its PMOS cascodes (CPP, CPN). Each 100 pF Miller
capacitor is split between the two low-impedance nodes of its side, 62.5 pF to
the NMOS cascode source and 37.5 pF to the PMOS cascode source, in the ratio
of the two cascodes' gm + gmbs (111.2 and 66.9 µS at tt, core_op, nominal
sample). Until attempt 11 the whole 100 pF went to the NMOS cascode source.
CH2N and CH2P make before they break, because a fold node left open for even a
few nanoseconds slews at its 4 µA over about 0.7 pF. clkgen gives the Q phases
an overlap of 17.4 ns at tt.

The differential output moves at an edge by the charge that reaches the Miller
capacitors over Cm, plus the step of the cascode sources weighted by their
shares of Cm, which the output follows at once. With the RRL on, the first cut
showed a random step of 0.38 to 1.32 mV at every edge on the ten tt samples.
The step sets the RRL-on ripple floor, and it was also held to set most of the
RRL-on offset (119.4 µV worst, sample 8), which section 5 does not confirm.
The ripple and offset rows need it below 10 µV, which is 1 fC of differential
charge into the Miller capacitors.

2 Bench
-------

core_edge closes gm12, fcsum and outab at gain 80 with zero input, as
core_tran does, and senses the current from each of the four cascode sources
into its share of a Miller capacitor with a zero-volt source. The clock phases
are pulses through 100 ohm that copy clkgen's edges at tt with its core loads,
measured on the schematic of clkgen. The following table gives those times
from each CHOP edge.

=============================  ==========  ============
Event                          Time (ns)   Edge (ns)
=============================  ==========  ============
Q1B falls, Q1 rises            0.6, 1.1    0.6, 0.8
P2B rises, P2 falls            0.8, 1.9    1.3, 1.7
Q2B rises, Q2 falls            18.0, 18.5  0.8, 0.7
P1B falls, P1 rises            32.5, 33.7  1.0, 2.1
=============================  ==========  ============

Each probe first runs 67.5 µs to find the differential Gm4 current that nulls
the chopped Miller current (the RRL's settled state), then runs 105 µs with
it. The charge of an edge is the integral of I(CSP) + I(CPP) minus I(CSN) +
I(CPN) within 2 µs of the edge, less straight lines fitted from 2 to 6 µs on
either side, so the chopped current's share is removed. The output step is the
jump between straight lines fitted to the differential output in the same
windows, and its remainder is the step plus the charge over the 100 pF of a
side. The last rising and the last falling CHOP edge are printed separately.
The five probes of one sample take about 80 s on one core, and the bench's
eleven runs take 7.7 minutes on two.

Without the Gm4 null the output ramps, and the ramp current through the 5 pF
gate capacitors of outab moves the cascode currents and so the cascode
sources. On sample 8 of the first cut that part stepped CSP minus CSN by -378
µV at an edge, and 203 µV remained once the current was nulled.

3 Mechanism
-----------

The nominal sample gives no charge and no step, so every figure below is a
mismatch figure from the ten tt samples on the schematic, worst edge of each
sample. The step has two causes, a charge into the Miller capacitors and a
step of the cascode sources.

3.1 Charge from the CH2 overlap
...............................

The probes of core_edge on the first-cut fcsum are listed below.

=====================================  ==============  ==========
Probe                                  Charge (fC)     Sample 8
=====================================  ==============  ==========
clkgen timing                          13.1 to 59.2    59.2
dead time 5 ns                         12.5 to 57.0    57.0
dead time 0                            12.5 to 57.2    57.2
dummy and Q complements not leading    12.4 to 59.1    59.1
dummies held on (P1B, P2B high)        13.2 to 59.3    59.3
CH1 and CH1F held                      11.8 to 57.3    57.3
CH2P held                              4.4 to 52.0     47.9
Q overlap 5 ns, Q edges at 10 ns       8.7 to 29.5     29.5
Q edges after P1/P2 make (45 ns)       14.0 to 60.8    60.8
no Q overlap                           5.8 to 14.8     14.7
ideal clocks                           4.8 to 11.2     10.0
=====================================  ==============  ==========

The dead time, the floating Gm1 gates, the dummy timing and the input
choppers change the charge by under 4 fC on any sample. The overlap of the
CH2 phases decides it. During the overlap the switches tie the two cascode
sources, which differ by their VGS mismatch (CSP minus CSN 2.9 mV on sample
8), and about 4 µA flows from one Miller node to the other until the overlap
ends, as the figure below shows.

.. figure:: ../core_edge_tt8.png

   Differential Miller current, cascode source voltage and accumulated edge
   charge at a rising CHOP edge of tt sample 8, first-cut fcsum, schematic.

The part that the overlap adds is proportional to CSP minus CSN before the
edge, at -12.5 fC/mV (-4.3 to -17 over the twenty edges), which is 17.4 ns
through about 1.4 kΩ. CH2P shorts CPP and CPN in the same way, and that
charge reaches the Miller nodes through the output branch. It dominates on
samples 5, 7 and 8. With no overlap, 4.8 to 11.2 fC is left, because each
fold node and each load node moves by the cascode VGS mismatch at every edge.

3.2 Step of the cascode sources
...............................

CH2P hands each PMOS load to the other output branch at every edge. The
branch current then changes by the load mismatch, and the NMOS cascode VGS
and CSP minus CSN change by that current over the cascode gm (about 64 µS).
The output follows CSP minus CSN with no charge on Cm, and the step
alternates in sign from edge to edge, so it is a square wave that the RRL
cannot null. The probes on fcsum attempt 3 (section 4) show it.

=====================================  ================  ==============
Probe                                  Charge (fC)       Step (µV)
=====================================  ================  ==============
clkgen timing                          7.9 to 23.0       381 to 1134
no Q overlap                           4.8 to 10.7       326 to 1160
ideal clocks                           4.1 to 9.9        309 to 1170
CH1 and CH1F held                      6.3 to 21.1       351 to 1097
CH2P held                              0.9 to 18.7       7 to 186
=====================================  ================  ==============

Only holding CH2P removes the step. The charge of 7.9 to 23.0 fC accounts for
80 to 230 µV of it.

The earlier trial of FA-FB and LA-LB shorts on a window around each edge
made the step larger, which section 3.1 explains, because a fold-node short
ties CSP and CSN through the CH2N switches for the whole window. Blanking at
the fold nodes was therefore not tried again.

3.3 Step with the split Miller capacitors
.........................................

With the split of attempt 11, the NMOS and PMOS shares each take a large
charge at every edge, of opposite sign (+58.4 and -59.0 fC at the rising
edge of tt sample 8), because the load step moves the two cascode sources in
opposite directions. The rows hold their sum. The output step of an edge is
then -10 µV/fC times that sum plus a remainder that carries no Miller charge
and alternates in sign from edge to edge, which the bench prints as the
remainder of each probe. The following table gives it for the worse edge of
each sample, with the Gm4 null of the clkgen-timing probe, from the
core_edge run at tt (schematic, cells of commit 9dd31a6).

======  ==========  ==========  ===========  ==========  ===========  ==========
Sample  clkgen      no overlap  ideal clock  CH2P held   CH1 held     Null (nA)
        (µV)        (µV)        (µV)         (µV)        (µV)
======  ==========  ==========  ===========  ==========  ===========  ==========
1       88          88          88           82          13           -121
2       49          46          46           53          13           -70
3       37          37          36           31          10           49
4       28          27          27           31          11           44
5       13          14          13           13          5            -18
6       14          14          15           20          14           27
7       66          67          66           67          1            -106
8       90          90          90           4           99           -2
9       54          54          54           29          29           -63
10      73          72          73           80          1            -119
======  ==========  ==========  ===========  ==========  ===========  ==========

The overlap and the clock timing do not change the remainder by more than 4
µV on any sample. On sample 8 it goes with CH2P, and it is the residue of
the load step, because the two cascode sources moved in a ratio of 1.42
(1.66 for the split). On samples 1 to 7 and 10 it stays with CH2P held and
goes with CH1 and CH1F held, and on sample 9 each hold removes about half of
it. With CH2P held it follows the Gm4 current that nulls the chopped Miller
current, at 0.56 to 0.86 µV/nA on those nine samples. Its cause behind the
input choppers has not been measured yet. Note that holding CH1
and CH1F also changes the loop, because Gm2 is then no longer chopped.

On those samples the remainder is not a clean step. The step of the rising
edge of sample 1 reads -0.3, +125.9 and -92.7 µV with the lines fitted from
2 to 6, 0.5 to 2 and 4 to 6 µs beside the edge (samples 9 and 10 alike),
so the output there bends over several microseconds after the edge and the
fitted jump depends on the windows. On sample 8 the same fits give 54 to 98
µV, which is a step.

The CH2 overlap adds the rest. Its share is the clkgen-timing charge less the
no-overlap charge, up to 9.2 fC (sample 9, -10.6 against -1.4 fC), which
comes from the NMOS and the PMOS shares in about equal parts (-5.3 and -4.0
fC on sample 9). The overlap charge is the cascode-source mismatch times the
overlap over the on-resistance of the CH2 switches, while the drop across
the switches is the branch current times the same resistance. The product
of the two is fixed by the mismatch, the 17.4 ns overlap and the 4 µA
branch, so the switch size can only trade this charge against the headroom
of the sinks and the loads.

4 Attempts
----------

The attempts on the charge are listed below with the worst edge over the ten
tt samples, core_edge on the schematic. The Q overlap of 2.9 ns is a
prototype of clkgen in which the Q delay resistors (XLQ1, XLQ2) are cut from
lr=240 to lr=20, simulated at tt with the core loads (Q1 rising at 1.1 ns and
Q2 falling at 4.0 ns after CHOP, and the same for Q1B and Q2B). The overlap
is 2.9 ns at tt, 3.3 ns at ss_cold and 2.6 ns at ff_hot on the same load,
so the plan's 10 ns minimum overlap would have to go.

=====  ===================================================  =============  ===============  ===========
No.    Change                                               Q overlap      Charge (fC)      Sample 8
=====  ===================================================  =============  ===============  ===========
0      first cut                                            17.4 ns        13.1 to 59.2     59.2
1      NMOS cascodes W 44 L 4 (4 times the area)            17.4 ns        8.9 to 34.3      34.3
2      as 1, PMOS cascodes W 24 L 2 (4 times the area)      17.4 ns        10.0 to 32.1     32.1
3      as 2, CH2N and CH2P switches L 1                     17.4 ns        7.9 to 23.0      23.0
4      first cut, clkgen prototype                          2.9 ns         7.4 to 23.0      23.0
5      as 3, clkgen prototype                               2.9 ns         5.2 to 11.3      10.9
6      as 3, no overlap                                     0              4.8 to 10.7      9.0
=====  ===================================================  =============  ===============  ===========

The attempts on the step of the cascode sources are listed below, on the same
bench and samples. A change in the number of devices draws a new mismatch
for every sample, so only attempts with the same devices compare sample by
sample.

=====  ===================================================  ===============  ===============
No.    Change                                               Step (µV)        Charge (fC)
=====  ===================================================  ===============  ===============
3      as above                                             381 to 1134      7.9 to 23.0
7      as 3, PMOS loads W 18 L 16 (4 times the area)        206 to 585       5.5 to 21.4
8      as 3, four load units of W 18 L 16 (new draw)        166 to 753       6.2 to 22.4
=====  ===================================================  ===============  ===============

Attempt 7 halves the step on every sample, as the load mismatch predicts,
and is in fcsum. It keeps every other core row met at the three corners:
core_headroom at 0.063 V at tt (0.073 V before), 0.088 V at ss_cold and
0.032 V at ff_hot, the inner Miller loop at 63.3 degrees or more
(differential) and 54.6 degrees or more (common mode), the main loop at 89
degrees, the CMFB loop at 104 degrees, and the open-loop gain at 103 dB or
more. The fold nodes sit 10 mV lower, because the cascode gate references
(XMCNR, XMCPR) still have the old lengths.

A prototype of outab and fcsum that splits each Miller capacitor, the m3_1
half (50 pF) to the NMOS cascode source as now and the m3_2 half to the PMOS
cascode source (CPP, CPN, brought out of fcsum as ports), cancels most of the
alternating step, because a change of the branch current moves the two
cascode sources in opposite directions. The following table gives it on the
fcsum of attempt 7, with the bench's null taken from all four Miller
currents. The main loop keeps 90 degrees and the CMFB loop 84.9 degrees at
tt. The inner loops were not checked, because core_inner breaks the loop at
the NMOS cascode source alone, and no other corner was run.

=====  ===================================================  =============  ===============
No.    Change                                               Q overlap      Step (µV)
=====  ===================================================  =============  ===============
9      as 7, Miller capacitors split 50/50 (prototype)      17.4 ns        36 to 338
10     as 9, clkgen prototype                               2.9 ns         17 to 204
=====  ===================================================  =============  ===============

Attempt 11 is the split that fcsum, outab, vasel_core and vasel now carry,
62.5 pF at the NMOS and 37.5 pF at the PMOS cascode source, in the ratio of
the cascodes' gm + gmbs. Attempt 12 is a prototype on top of it that halves
the overlap current by doubling the on-resistance of both CH2 switch sets
(CH2N and CH2P at W 1, L 1). Both were run with core_edge at tt on ten
samples (signoff sim of the core configuration, cells of commit 9dd31a6 for
attempt 11, schematic). Attempt 12 changes no device count, so its samples
are those of attempt 11.

=====  ===================================================  =============  ===============  ===============
No.    Change                                               Q overlap      Charge (fC)      Step (µV)
=====  ===================================================  =============  ===============  ===============
11     as 7, Miller capacitors split 62.5/37.5              17.4 ns        2.2 to 10.6      19 to 133
12     as 11, CH2N and CH2P switches W 1 (prototype)        17.4 ns        2.5 to 6.4       16 to 96
=====  ===================================================  =============  ===============  ===============

Attempt 12 cuts the overlap's share of the charge by about half (sample 9,
9.2 to 4.9 fC), as section 3.3 predicts, and leaves the remainder of section
3.3 within 8 µV on every sample, so the worst step falls only from 133 to 96
µV. It costs the drop across the switches, which takes the sink margin at
ff_hot from 0.026 to 0.016 V and the load margin from 0.086 to 0.054 V. It
was not put into fcsum, because the remainder now sets the step and the
ripple runs of section 5 are of attempt 11.

The core_edge rows on the fcsum of attempt 7 and of attempts 11 and 12, each
from core_edge at tt on ten samples, are listed below with the worst tt
sample in parentheses.

==========================  ====================  ====================  ====================
Row                         Attempt 7             Attempt 11            Attempt 12
==========================  ====================  ====================  ====================
core_edge_charge            0.000001 fC           0.44 fC               0.44 fC
core_edge_charge_mismatch   5.5 to 21.4 fC (8)    2.2 to 10.6 fC (9)    2.5 to 6.4 fC (9)
core_edge_step_mismatch     206 to 585 µV (4)     19 to 133 µV (9)      16 to 96 µV (9)
core_edge_no_overlap        3.2 to 7.9 fC (8)     1.4 to 3.8 fC (8)     1.0 to 3.9 fC (3)
core_edge_ideal_clock       2.6 to 6.2 fC (10)    0.33 to 2.8 fC (1)    0.18 to 2.7 fC (2)
core_edge_load_held         2.2 to 17.5 fC (7)    1.6 to 12.4 fC (8)    1.7 to 8.8 fC (8)
core_edge_input_held        4.1 to 19.5 fC (8)    1.1 to 9.2 fC (9)     0.15 to 5.4 fC (6)
core_edge_load_held_step    12 to 173 µV (7)      29 to 127 µV (8)      20 to 95 µV (1)
==========================  ====================  ====================  ====================

The nominal sample now gives 0.32 and -0.44 fC at the two edges (4.8 µV of
step), which is within the 1 fC row. The split was checked against every
stability and headroom row of the core (core_loop, core_inner, core_cmfb and
core_op) and against the amplifier's loop, cmfb and rrl_loop benches, each at
the three corners on the nominal sample. The following table gives the figure of each
row.

===========================  ========  ========  ========  ===========  ===========
Row                          tt        ss_cold   ff_hot    Attempt 12   Limit
                                                           (worst)
===========================  ========  ========  ========  ===========  ===========
core_pm_g16 (deg)            89.4      89.5      89.3      89.3         50 min
core_open_loop_gain (dB)     117.7     105.9     106.5     104.6        100 min
core_pm_inner_dm (deg)       53.3      54.1      53.1      53.7         50 min
core_pm_inner_cm (deg)       60.0      59.6      61.5      59.6         50 min
core_pm_cmfb (deg)           87.4      86.9      87.9      86.9         60 min
core_headroom (V)            0.056     0.079     0.026     0.016        0 min
pm_g16 (deg)                 88.7      88.8      88.5      not run      50 min
pm_cmfb (deg)                90.2      90.2      90.9      not run      50 min
pm_rrl (deg)                 85.0      84.2      85.6      not run      60 min
===========================  ========  ========  ========  ===========  ===========

Every row is met. The worst inner-loop figures come from the breaks that
open the other share of the Miller capacitor. With both shares closed, the
break at the NMOS cascode source gives 112 degrees or more (differential)
and 135 degrees or more (common mode), and the break at the PMOS cascode
source does not cross unity in differential mode (loop gain peak -3.6 to
-5.4 dB). The CMFB loop lost about 16 degrees, from 106.0 to 90.2 degrees
worst in the amplifier against the whole run of commit 6a519bd and from 104
to 86.9 degrees in core_cmfb against attempt 7, and keeps 40 and 27 degrees
over its rows. The main loop is unchanged within 0.3 degrees, and the RRL
loop keeps the 84.2 degrees at ss_cold of the whole run of commit 6a519bd. The
amplifier's func bench at tt gives 0.150% settled full-scale error, no
slipped period and 15.3 µV of ripple after the range change (14.6 µV
before).

5 Amplifier
-----------

The ripple bench was run on the ten tt samples with fcsum at attempt 3 and
at attempt 7 (signoff sim of the ripple bench at tt, schematic, clkgen as it
is). The following table compares the three runs. The ripple bench draws
its own mismatch, so its samples are not those of core_edge.

==========================  ===============  ===============  ===============
Figure                      First cut        Attempt 3        Attempt 7
==========================  ===============  ===============  ===============
edge_step80_uv              380 to 1320      367 to 1305      190 to 730
edge_step16_uv              not recorded     356 to 1160      171 to 606
offset_uv, worst (sample)   119.4 (8)        102.1 (1)        102.2 (1)
reduction_db, worst         5.1 (7)          4.6 (7)          -4.8 (7)
chopper_slips               not recorded     0 to 1           0 to 3
==========================  ===============  ===============  ===============

The step follows core_edge's output step, not its charge. Attempt 3 cut the
worst charge by 2.6 times and left the step where it was, and attempt 7
halved it. The offset did not follow the step. Every sample's offset agrees
within 0.1 µV between attempts 3 and 7, so the RRL-on offset of these samples
is not made by the alternating step. The worst reduction is set by sample 7,
whose RRL-off ripple fell to 76 µV at gain 80 with the new loads, under its
RRL-on floor of 91 µV. Samples 1, 6, 7 and 8 slipped chopper periods in the
attempt 7 run, which corrupts their figures by an unknown amount.

The prototype of attempt 10 (split Miller capacitors on the fcsum of
attempt 7, with the clkgen prototype, wired through vasel_core and vasel)
was run on the same bench and samples. The following table gives it beside
attempt 7.

==========================  ===============  ===============
Figure                      Attempt 7        Prototype 10
==========================  ===============  ===============
edge_step80_uv              190 to 730       32 to 183
edge_step16_uv              171 to 606       33 to 117
ripple_on80_uv              91 to 434        19 to 87
offset_uv, worst (sample)   102.2 (1)        101.5 (1)
reduction_db, worst         -4.8 (7)         15.3 (7)
chopper_slips               0 to 3           0 to 2
==========================  ===============  ===============

The figures of each sample of the attempt 7 run are listed below.

======  ===========  ============  ============  ============  =====
Sample  Offset (µV)  Reduct. (dB)  Step 80 (µV)  Step 16 (µV)  Slips
======  ===========  ============  ============  ============  =====
1       102.2        34.6          355           246           2
2       25.0         30.9          190           185           0
3       21.1         33.8          220           202           0
4       64.2         27.9          730           606           0
5       32.2         34.0          376           283           0
6       44.0         19.3          439           171           3
7       12.3         -4.8          422           275           2
8       74.8         42.2          227           281           1
9       78.8         31.2          484           343           0
10      53.5         35.6          368           405           0
======  ===========  ============  ============  ============  =====

The ripple bench was run again on the ten tt samples with the split of
attempt 11 (signoff sim of the ripple bench at tt, ten samples, cells of
commit 9dd31a6, gm12 extracted, the other blocks schematic). Every sample's
RRL-on offset agrees within 2.6 µV with the whole run of commit 6a519bd,
which had the same samples and the whole Miller capacitor at the NMOS
cascode source. The following table gives each sample.

======  ==========  =========  =========  =========  =========  =========  ==========  ==========
Sample  Off 80      On 80      On 16      Reduct.    Step 80    Step 16    Offset      Offset
        (µV)        (µV)       (µV)       (dB)       (µV)       (µV)       (µV)        6a519bd
======  ==========  =========  =========  =========  =========  =========  ==========  ==========
1       6783        5.6        65.9       39.8       62         68         4.1         3.6
2       6754        3.6        74.1       38.7       134        91         39.5        40.1
3       14071       3.2        133.1      39.9       148        27         70.5        69.1
4       1383        1.8        18.7       37.1       23         6          16.1        15.5
5       3993        11.2       68.3       35.0       176        65         65.6        66.8
6       3904        2.8        33.7       40.7       108        90         9.8         11.5
7       11440       16.7       115.4      39.3       128        20         71.0        70.5
8       2041        40.6       53.5       31.3       122        105        30.6        33.2
9       11817       9.4        123.1      39.1       237        142        88.6        90.5
10      10426       11.6       116.5      38.5       86         60         13.4        14.0
======  ==========  =========  =========  =========  =========  =========  ==========  ==========

The edge steps fell from 169 to 1224 µV to 23 to 237 µV, and the worst
reduction at tt rose from 7.8 dB to 31.3 dB (sample 8), which meets the 30
dB row at tt. No sample slipped a chopper period. The offset did not move,
as section 1 of "Offset that the RRL adds through CH2" expects. At gain 80
the RRL-on ripple is now 1.8 to 40.6 µV.

At gain 16 the RRL-on ripple (18.7 to 133.1 µV) sets the reduction on every
sample, but it is not a floor. The 40 kHz amplitude of the output, taken over
25 µs windows that end at 1.4 and 1.5 ms, falls 2.6 to 4.0 times over that
last 0.1 ms on every tt sample, and it does not fall at all between 1.0 and
1.1 ms (6185 and 6185 µV on sample 1). The RRL is enabled at 0.875 ms, 0.1 ms
after the range change, while the 0.37 ms range hold still steers CB1's
current away from Cint, so the window closes about 0.35 ms after the RRL
starts to settle instead of 0.6 ms. At gain 80 only sample 8 shows a floor,
39.2 and 40.6 µV at 0.6 and 0.675 ms.

The same bench at ss_cold (ten samples, same cells) gives the following.

======  ==========  =========  =========  =========  =========  =========  ==========
Sample  Off 80      On 80      On 16      Reduct.    Step 80    Step 16    Offset
        (µV)        (µV)       (µV)       (dB)       (µV)       (µV)       (µV)
======  ==========  =========  =========  =========  =========  =========  ==========
1       5039        4.4        123.9      32.0       69         78         6.4
2       5361        14.6       146.3      31.1       133        118        41.9
3       10090       20.7       239.2      32.2       158        103        76.0
4       1194        5.0        44.0       28.7       23         11         21.0
5       2659        9.0        105.2      28.2       180        134        75.6
6       3250        8.0        72.4       32.8       114        101        6.7
7       7934        20.6       188.8      32.2       132        91         79.2
8       919         40.8       63.0       23.4       114        107        34.4
9       8534        25.1       218.1      31.6       242        210        89.4
10      7281        18.1       192.5      31.4       86         85         13.6
======  ==========  =========  =========  =========  =========  =========  ==========

The worst reduction at ss_cold rose from 1.8 dB to 23.4 dB (sample 8) and
three samples miss 30 dB, all at gain 16, where the ripple again falls 2.4
to 3.0 times over the last 0.1 ms. At gain 80 sample 8 alone misses, with a
floor of 41.7 and 40.8 µV at 0.6 and 0.675 ms against 919 µV off (27.1 dB),
and its edge step is 114 µV. No sample slipped a chopper period.

At ff_hot (ten samples, same cells) the worst reduction rose from 14.8 dB to
37.1 dB (sample 8), and five samples also meet the 45 dB stretch row. The
following table gives each sample.

======  ==========  =========  =========  =========  =========  =========  ==========
Sample  Off 80      On 80      On 16      Reduct.    Step 80    Step 16    Offset
        (µV)        (µV)       (µV)       (dB)       (µV)       (µV)       (µV)
======  ==========  =========  =========  =========  =========  =========  ==========
1       9063        5.0        33.3       47.6       124        115        24.8
2       8377        11.3       40.0       45.4       179        67         22.5
3       20320       10.5       73.9       47.6       119        209        64.5
4       1408        9.4        7.2        43.5       55         28         12.9
5       6199        11.2       51.5       40.6       161        94         51.8
6       4354        1.5        12.9       49.4       84         38         16.5
7       17132       24.5       89.2       44.5       110        162        63.4
8       4219        37.9       52.9       37.1       117        68         29.1
9       16941       12.8       73.6       46.2       194        105        93.1
10      15515       25.8       85.8       44.1       117        24         5.8
======  ==========  =========  =========  =========  =========  =========  ==========

No sample slipped a chopper period at any corner. The RRL-on offset is 89.4
µV worst at ss_cold and 93.1 µV at ff_hot, both on sample 9.

6 Open
------

No attempt meets the 1 fC or the 10 µV limit. With the split of attempt 11 the
step at tt is 19 to 133 µV, and it has two parts of about equal size. The CH2
overlap adds up to 9.2 fC of charge, which the size of the CH2 switches can
only trade against the headroom of the sinks and loads (attempt 12), so it has
to be cut by a shorter Q overlap in clkgen. The no-overlap probe bounds what
that can give at 1.4 to 3.8 fC. The remainder of 13 to 90 µV carries no Miller
charge, and except on sample 8 it depends on the fit windows, because the
output bends after the edge. On nine samples it follows the nulled chopped
current at about 0.7 µV/nA and goes with the input choppers, and its mechanism
is the next measurement to make.

A first look reran the core_edge deck of tt sample 1 in ngspice with signoff's
start-up file, the clkgen-timing probe alone with the cascode-source, gate and
fold-node voltages saved, which reproduced its null of -121.335 nA. At the
rising edge CSP minus CSN steps by +113 µV and CPP minus CPN by -53 µV, which
is about 12.5 nA of current step in the NMOS cascodes against 3.5 nA in the
PMOS cascodes, and the output gates step by about 240 µV. The line-fitted
voltage steps and the charges of that edge do not agree through the Miller
capacitors, because these voltages bend after the edge as the output does
(section 3.3), so the figures of this rerun are a lead and not a result. A fit
that follows the bend, or a longer settled window, is needed before the
remainder of these samples is taken as a step. On sample 8 the remainder is
the residue of the load step, with the cascode sources moving in a ratio of
1.42 against the 1.66 of the split. Whether another fixed ratio serves every
sample has not been checked.

With the split, the ripple row is met at tt (31.3 dB) and ff_hot (37.1 dB) and
missed at ss_cold (23.4 dB, sample 8). The three samples that miss there miss
at gain 16, where the window closes while the RRL still settles after the
range hold, so that figure is a settling figure. Sample 8 also misses at gain
80 (27.1 dB) on a 40.8 µV floor that does not settle, beside an edge step of
114 µV. A gain-16 window opened 0.6 ms after the hold ends has not been run.

The figures come from the schematic of fcsum and outab with estimated wire
loads, junction areas and MIM bottom plates, and from the extracted gm12.
