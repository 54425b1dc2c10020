Bias start-up held on after a fast ramp
=======================================

On the first sized start-up, the 1 us AVDD ramp left the kick node at AVDD
and the bias outputs at 27 uA instead of 2 uA. The kick devices held ngate
near 1.2 V, which lets the K = 4 side pull pgate only to about 1.9 V. The
sense device (W 2, L 4) then gave less current into the hold node than a
single hold-down device (W 0.42, L 20 with its gate at 3.3 V) sank, so the
latch never released.

The sense device became a half-width copy of XMP2 and the hold-down became
two W 0.42, L 20 devices in series. At tt the outputs now settle within 5%
about 1.6 us after the end of the 1 us ramp, and the 1 ms ramp holds the
kick until the core runs near 1.4 V. A copy of the cell without its three
kick devices stays below 10 pA on both ramps, so the start-up is what brings
the core up in the support_startup bench.

The figures are from the block's own bench runs on the schematic; no layout or model of the block existed.
