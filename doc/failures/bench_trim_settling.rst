Trim span skewed by unsettled points
====================================

The first trim run at tt gave span errors of -0.16% and -0.33% at positive
inputs and -0.40% and -0.47% at negative ones, with 300 us per point and a
full-swing step (3.9 V) before the last point. The period-averaged output
still moved by 4 mV between the last two windows, because the main loop
settles with a time constant of about 46 us at gain 80. The gain at code 8
was also read low, so the code was chosen one step high. The points are now
ordered -FS, 0, +FS so that no step is larger than full scale, and each point
at gain 80 settles for 450 us (about ten time constants). The next run read
-0.109% and -0.104% at the two ends and kept code 8.

The figures are from two signoff sim runs of the trim bench at tt (nominal sample) on the schematic.
