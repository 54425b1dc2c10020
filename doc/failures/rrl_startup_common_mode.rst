Gm3 input common mode slow after power-up
=========================================

1 Failure
---------

Row startup_gm3_input_cm holds the time from AVDD final until the Gm3 input
common mode (the mean of the summing nodes) stays within 20 mV of its final
value, worse of a 1 us and a 1 ms ramp, at 100 us. With the Gm3 pair and
loads sized for area (commit 6797648) the startup bench gave the following
(``signoff sim signoff/vasel.toml startup``, nominal sample, gm12
extracted, the other blocks schematic).

=======  ===========  ===========  ==============  ==============
Corner   Gm3 input,   Gm3 input,   Gm3 output,     Gm3 output,
         1 us ramp    1 ms ramp    1 us ramp       1 ms ramp
=======  ===========  ===========  ==============  ==============
tt       84.8 us      61.6 us      71.8 us         49.4 us
ss_cold  104.9 us     no value     82.2 us         no value
=======  ===========  ===========  ==============  ==============

At ss_cold after the 1 ms ramp the input common mode was still rising at
the end of the run (0.92 V 150 us and 1.06 V 200 us after the ramp, against
about 1.14 V settled), so the post gave no figure.

2 Mechanism
-----------

The summing nodes have no DC path, and their common mode sees both Cint
plates in parallel (80 pF) while the output common-mode loop holds the
control nodes. The input loop trimmed only 0.25 uA of each 1 uA CB1 sink,
so it could slew the summing nodes at no more than 6.25 mV/us, and its
small-signal time constant was near 42 us. After the 1 us ramp at ss_cold
the input common mode stood 109 mV above its final value at 40 us, 26 mV at
100 us and 9.4 mV at 140 us.

During the 1 ms ramp at ss_cold the output loop has no headroom below about
2.8 V, because its sense pair (W 1 L 8, strong inversion) and its reference
device need IP_RRL plus one VSG plus the tail's VSD. The Gm3 tail then pulled
the control nodes up to 2.16 to 2.35 V between 750 and 850 us. Once AVDD
passed 2.8 V the output loop brought them back to 1.19 V, and Cint dragged
the summing nodes down with them, to 0.09 V at 900 us. The input loop then
raised them at about 4 mV/us, to 0.33 V at the end of the ramp and 0.92 V
150 us later.

3 Attempts
----------

Each startup figure is the worse ramp of the startup bench, nominal sample,
gm12 extracted, the other blocks schematic. The peaking is that of the
rrl_cm bench at ff_hot, the worst corner of the common-mode loops.

=====  ==========================================  ========  ========  ========  ========
No.    Change                                      tt        ss_cold   ff_hot    Peaking
=====  ==========================================  ========  ========  ========  ========
0      quarter-sink trim, 1 uA tail (6797648)      84.8 us   no value  not run   not run
1      whole-sink trim, 2 uA tail, sinks W 4       56.6 us   66.8 us   46.3 us   0.19 dB
       L 16, pair W 2 L 8, reference W 4 L 8
2      1 with sinks W 6 L 20                       not run   not run   not run   0.35 dB
3      2 with pair W 1 L 8, reference W 2 L 8      73.9 us   84.1 us   62.1 us   0 dB
=====  ==========================================  ========  ========  ========  ========

Attempt 1 met the row, but its 64 um2 sinks carry about 1.3 times the
current mismatch of the former 0.75 uA (96 um2) and 0.25 uA (32 um2) sinks,
estimated from the kit's 8.2 mV um for the NMOS threshold, while 120 um2
sinks carry about the same as before. That mismatch leaves each buffer node
as DC and becomes an offset through CH3, Gm3 and Gm4 (Offset that the RRL
adds through CH2, section 2).
Sinks of 120 um2 (attempt 2) put a slower pole on the sink gates and raised
the peaking over the 0.25 dB row, and a pair in stronger inversion
(attempt 3) took it back to 0 dB at every corner.

4 Fix
-----

The input loop now trims the whole of each CB1 sink (W 6 L 20) from a 2 uA
tail, so it can move 1 uA per side and slews the 80 pF at up to 25 mV/us.
The fixed sinks and their bias diode are gone, so the cell's current is
unchanged. The pair (W 1 L 8, reference W 2 L 8) runs at gm/ID 4, which
leaves the tail about 0.3 V of VSD at ss_cold (gm/ID tables). With the input
common mode held, Cint no longer drags the summing nodes down during the
1 ms ramp at ss_cold, and the control nodes stay below 1.21 V. Below about
2.9 V the input loop's own tail runs short of headroom, so the summing nodes
rise to 1.45 V at 894 us and settle 39 us after the ramp. The small-signal
time constant after the 1 us ramp at ss_cold is still 34 to
40 us (37 mV at 60 us, 22.5 mV at 80 us, 13.2 mV at 100 us), so the row
is met mainly by the slew and by the missing drag.

The rows of the startup bench now read as follows, each the worse ramp.

=======  ==========  ==========  ==========  ==========
Corner   Bias        Output CM   Gm3 output  Gm3 input
=======  ==========  ==========  ==========  ==========
tt       1.65 us     26.3 us     61.1 us     73.9 us
ss_cold  2.14 us     35.9 us     69.3 us     84.1 us
ff_hot   1.38 us     15.8 us     51.1 us     62.1 us
=======  ==========  ==========  ==========  ==========

The rrl_cm bench gives 0 dB of common-mode peaking at tt, ss_cold and
ff_hot, against 0.25 dB. The differential loop is unchanged, and the
rrl_loop bench of the whole amplifier (nominal sample, worse range) gives a
phase margin of 84.9, 84.1 and 85.4 degrees at tt, ss_cold and ff_hot. The figures are from the block's schematic; no
layout of rrl exists.
