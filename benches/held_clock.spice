* =============================================================================
* held_clock.spice : divider state for benches with CLK held
* =============================================================================
* The divide-by-two has no reset, and with CLK held an operating point finds
* its held latch at the metastable point (slave and slaveb near 1.4 V), where
* CHOP and its complement are both low and CH2N and CH2P conduct in both
* phases. Node sets did not move it there, so the slave output is held at
* AVDD, which the latch itself drives in that state. The chopper phases are
* then those of P1 and Q1 high.

VHOLD xcore.xclk.slave 0 {vdd}
