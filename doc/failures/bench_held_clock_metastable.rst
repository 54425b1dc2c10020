Held-clock benches found the divider metastable
===============================================

The loop bench read a loop gain of 0.001 at 1 Hz at ss_cold and ff_hot, the
cmfb bench a starting phase that no loop explains, and the noise bench a nan
term in a clkgen inverter. An operating point of the whole amplifier with CLK
held showed the held latch of the divide-by-two at its metastable point
(slave and slaveb both near 1.4 V at tt, 1.3 V at ss_cold), so CH2N and CH2P
were half on and out of step with CH1. The node sets of the held-clock
benches named only one output of each latch. They now set both outputs of
both latches, which starts the divider in the phase with P1 and Q1 high.

The figures are from signoff sim runs of the loop, cmfb and noise benches at each corner and from one operating-point deck of the whole amplifier, all on the schematic.
