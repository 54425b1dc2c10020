Inner Miller loop with too little direct Miller capacitance
===========================================================

With 2 pF from each output to each of its two output-device gates, the
core_inner bench gave a phase margin of 45 degrees in differential mode and 38
degrees in common mode at the typical corner, both crossing near 2.5 MHz. The
main loop bench showed 90 degrees at the same time, because it does not see
this loop.

Above about 1 MHz Cm is a short, so the NMOS cascode (about 70 uS) drives the
gate node and the output devices drive the 28 pF load, and the two form a
second integrator. The direct capacitance makes the output stage a local
Miller integrator, and the inner loop then crosses at the cascode gm over the
total direct capacitance. With 4 pF per output that crossing lay at the output
pole (output gm over the load, near 2.8 MHz).

The direct capacitors were raised to 5 pF per gate, 10 pF per output. A
longer NMOS cascode (L 2 instead of L 1, for the open-loop gain) had cost
about 6 degrees of common-mode margin on the way, which the larger capacitors
cover. The inner loop now crosses near 1.1 MHz with 65 degrees differential
and 56 degrees common mode at tt, and at least 55 degrees at ss_cold and
ff_hot. The main loop crossover moved from 18.9 kHz to 17.8 kHz.

The figures are from the block's own bench runs on the schematic; no layout or model of the block existed.
