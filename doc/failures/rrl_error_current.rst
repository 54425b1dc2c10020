Integrator error current above its 5 pA budget
==============================================

1 Failure
---------

Once the range-hold gates and the well and bottom-plate estimates were added
to rrl, the rrl_ie bench gave 7.2 pA on tt sample 8 against the 5 pA budget,
and 4.6 pA on sample 10. The bench holds the sense inputs, clocks CH3 and
reads I_e from the drift of the Cint voltage over 400 us.

2 Mechanism
-----------

The Gm3 offset sits between the summing nodes, and CH3 connects each path
node (CB1 drain, hold gates, CH3 drains) to one summing node in P1 and to the
other in P2. Every edge therefore moves C times the offset from one summing
node to the other, which is a differential current of 2 C Vos fch. The
bench prints the period-averaged summing-node difference (the Gm3 offset)
beside I_e. The table below gives the ten tt samples of rrl_ie for the cells
of commit 20ca400 and of commit 6797648 (schematic, signed I_e, positive
into summing_p).

======  =================  ==========  =================  ==========
Sample  Vos, 20ca400       I_e         Vos, 6797648       I_e
======  =================  ==========  =================  ==========
1       -346 uV            2.20 pA     103 uV             0.51 pA
2       -261 uV            0.67 pA     278 uV             -1.34 pA
3       -873 uV            3.14 pA     -202 uV            0.27 pA
4       -967 uV            3.54 pA     -996 uV            3.12 pA
5       944 uV             -3.70 pA    429 uV             -1.44 pA
6       748 uV             -2.94 pA    510 uV             -1.75 pA
7       -266 uV            0.73 pA     -423 uV            1.15 pA
8       1736 uV            -7.20 pA    816 uV             -3.24 pA
9       1091 uV            -5.74 pA    508 uV             -3.03 pA
10      -1174 uV           4.64 pA     81 uV              -0.33 pA
======  =================  ==========  =================  ==========

A straight-line fit gives -4.12 pA per mV for 20ca400 and -3.53 pA per mV
for 6797648, with residues within 1.1 pA on every sample. With the chopper
at 40 kHz the slopes are an effective path capacitance of 51.5 fF and
44.2 fF. The same fit over the ten samples of 6797648 gives 34.7 fF at
ss_cold and 65.4 fF at ff_hot.

The rrl_node bench reads 18.5 fF on each buffer node at tt with CH3 open.
The rest is CB1's finite gain, through which a step on the buffer node moves
the sense node by the step over the gain and so charges Cs. With Cs at
8 pF and a gain near 300 that is about 27 fF, and it falls with the gain
towards ff_hot. A wider CB1 (attempts 3 and 4) confirms it: the effective
capacitance fell although the buffer node itself grew.

The 7.2 pA came from the Gm3 offset, 1.74 mV on sample 8 (σ 1.0 mV over the
ten samples) with the 400 um2 pair and single W 4 L 20 loads, and from the
2 um hold gates, which added about 7 fF to the path nodes.

3 Attempts
----------

Each row is ``signoff sim signoff/rrl.toml rrl_ie --corner C -j 2`` on ten
samples, schematic. Rows 0 to 4 ran the bench with ideal clock pulses and
the drift over 400 us, and row 5 the bench clocked by clkgen with the drift
over 200 us (rrl_ie stopped when clocked by clkgen, section 3). The draw
changes whenever a device is added to or removed from the netlist, so rows
1, 2 and 5 hold different samples.

=====  ===============================================  ========  ========  ========  ==============
No.    Change                                           tt        ss_cold   ff_hot    C_eff at tt
=====  ===============================================  ========  ========  ========  ==============
0      cells of 20ca400 (W 50 L 8 pair, W 2 gates)      7.20 pA   not run   not run   51.5 fF
1      pair W 100 L 16, loads two W 8 L 20 in series,   3.24 pA   2.62 pA   4.88 pA   44.2 fF
       minimum hold gates (6797648)
2      1 with a whole-sink input common-mode loop       2.51 pA   2.02 pA   3.67 pA   44.2 fF
       (sinks W 4 L 16)
3      2 with CB1 at W 8                                2.06 pA   1.71 pA   2.79 pA   33.7 fF
4      2 with CB1 at W 4                                not run   not run   not run   not run
5      1 with the whole-sink loop as built (sinks       3.18 pA   2.12 pA   4.49 pA   39.5 fF
       W 6 L 20), clocked by clkgen
=====  ===============================================  ========  ========  ========  ==============

Attempt 3 lowers the effective capacitance to 33.7, 27.6 and 51.6 fF at tt,
ss_cold and ff_hot, but the rrl_node bench then reads 32.6 fF at tt and
53.8 fF at ff_hot on each buffer node, over the 30 fF row. Attempt 4 reads
23.6 fF at tt and 35.1 fF at ff_hot, against 21.6 fF at ff_hot with CB1 at
W 2. Both were dropped.

4 Fix
-----

The larger Gm3 pair and loads halve the offset (σ 0.53 mV over the ten
samples of attempt 1), and the minimum-width hold gates take 7 fF off the
path nodes. Clocked by clkgen (attempt 5), I_e is at most 3.18 pA at tt,
2.12 pA at ss_cold and 4.49 pA at ff_hot over ten samples. It follows the
Gm3 offset at -3.16 pA per mV at tt (39.5 fF) and -4.88 pA per mV at
ff_hot (61.1 fF). At ss_cold the clocked bench gives only -0.85 pA per mV,
against -2.79 pA per mV with ideal pulses, with residues up to 1.3 pA, and
that difference is not explained yet. The margin is smallest at ff_hot,
where the 4.49 pA of sample 1 comes from a Gm3 offset of 0.80 mV. A
cascoded CB1, which would take Cs over the gain out of the path capacitance
without loading the buffer node, was not tried.

5 Earlier failure
-----------------

Before the range hold, rrl_ie gave 4 to 18 pA over ten samples at tt with
the common-mode loops stable. The error tracked the Gm3 offset at about
16 pA per mV, and an AC read of the buffer node showed 24 nS in the real
part, against 0.2 nS with ideal loads. The load cascodes had their gates one
diode below AVDD, which left them 1.8 V of VSD, where the kit model gives
3.5 nA of impact-ionization current from drain to well. Its slope was the
24 nS, and the channel current of the cascode did not move, so the device's
own gds did not show it. The cascode gates now sit on IP_RRL, one VGS below
the buffer nodes, which leaves the cascodes 1.4 V of VSD.

An early bench error gave the P1 phase 40 ns more high time than P2. The DC
mismatch between each CB1 load and its sink (up to 20 nA over the samples)
then reaches the integrator as that current times the high-time difference
over the period, 0.6 pA per ns at 16 nA. The clocks from clkgen must
therefore keep the P1 and P2 high times equal within about 1 ns.
