RRL loop gain read as positive feedback
=======================================

The first rrl_loop run returned a Gm4 current nearly in phase with the
injected current, which reads as positive feedback with a loop gain of 0.47
at 1.25 kHz. The bench had taken the Gm4 output current as minus the PMOS
drain current, but ngspice reports a conducting PMOS ``id`` as positive out
of its drain (checked on one device against the current of its drain
source). With the sign corrected the same run reads a phase margin of 87
degrees and a crossover of 1.5 kHz at tt.

The figures are from one signoff sim run of the rrl_loop bench at tt on the schematic, read again with the sign corrected.
