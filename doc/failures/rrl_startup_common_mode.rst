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

One change was made and run. Each figure is the worse ramp of the startup
bench, nominal sample, gm12 extracted, the other blocks schematic.

=====  ======================================  ========  ========  ========
No.    Change                                  tt        ss_cold   ff_hot
=====  ======================================  ========  ========  ========
0      quarter-sink trim, 1 uA tail (6797648)  84.8 us   no value  not run
1      whole-sink trim, 2 uA tail, pair W 2    56.6 us   66.8 us   46.3 us
       L 8 and reference W 4 L 8
=====  ======================================  ========  ========  ========

4 Fix
-----

The input loop now trims the whole of each CB1 sink from a 2 uA tail, so it
can move 1 uA per side and slews the 80 pF at up to 25 mV/us. Its pair runs
at gm/ID 6 (W 2 L 8, reference W 4 L 8), which holds its transconductance
near that of the quarter-sink loop, and the fixed sinks and their bias
diode are gone, so the cell's current stays at 12.0 uA at tt. After the
1 us ramp at ss_cold the input common mode now settles with a time constant
of 29 to 34 us (25 mV at 60 us, 14 mV at 80 us, 7.5 mV at 100 us), against
42 us before. With the
input common mode held, the control nodes no longer run up during the 1 ms
ramp at ss_cold (at most 1.17 V) and every common mode has settled when the
ramp ends.

The rows of the startup bench now read as follows (1 us ramp, the 1 ms ramp
gives 0 us at every corner).

=======  ==========  ==========  ==========  ==========
Corner   Bias        Output CM   Gm3 output  Gm3 input
=======  ==========  ==========  ==========  ==========
tt       1.63 us     26.2 us     57.9 us     56.6 us
ss_cold  2.12 us     35.9 us     67.8 us     66.8 us
ff_hot   1.39 us     15.8 us     47.5 us     46.3 us
=======  ==========  ==========  ==========  ==========

The rrl_cm bench gives 0 dB of common-mode peaking at tt and ss_cold and
0.19 dB at ff_hot, against 0.25 dB. The figures are from the block's
schematic; no layout of rrl exists.
