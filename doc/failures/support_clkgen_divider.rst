Divide-by-two toggled on the wrong CLK edges
============================================

The divider was seen to toggle on both CLK edges, or to skip one, in the
support_clkgen bench (CLK through 1 kohm with 20 ns edges, maximum step
50 ns). Three causes were found in turn.

1. A transmission-gate flip-flop with ck and ckb one inverter apart raced
   through both latches while ck and ckb were both low, at tt and ss_cold.
2. A clocked-inverter flip-flop lost its held state at ff_hot. When the hold
   stage switched on, the inner node of its stack (left at AVDD) shared its
   charge onto the held output and lifted it past the inverter threshold.
   Moving the clock devices to the rails only moved the hazard to the data
   side.
3. With static NAND latches and non-overlapping enables, a latch with both
   inputs held still flipped at ff_hot on a CLK edge, with the ringing of
   an over-long step on the nodes around it. The same deck at reltol 1e-4,
   still with the 50 ns maximum step, did not flip, so the flip comes from
   ngspice accepting too coarse a step at the default reltol of 1e-3. The
   gear method did not help.

The divider is now two static NAND latches whose enables wait for RC-delayed
copies of each other (about 15 ns gap), and the RC delays use a 95 kohm
resistor so that they do not load the gate that drives them. The clkgen
bench sets reltol 1e-4. Any other transient bench that contains clkgen must
do the same.

The figures are from the block's own bench runs on the schematic; no layout or model of the block existed.
