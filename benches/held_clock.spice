* =============================================================================
* held_clock.spice : divider state for benches with CLK held
* =============================================================================
* The divide-by-two has no reset, so an operating point with CLK held could
* settle its latches anywhere. These node sets start it in the phase with P1
* and Q1 high.

.nodeset v(xcore.xclk.slave)={vdd} v(xcore.xclk.master)=0
