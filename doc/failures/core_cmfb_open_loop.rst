Common-mode loop gain starts at -180 degrees
============================================

The cmfb bench opens the common-mode loop at CMC. Its loop gain read -144
degrees at 1 Hz and rose toward -90 degrees above 10 Hz, which is the sign of
an open-loop pole in the right half plane near 0.7 Hz. With CMC held, a rise
of the output common mode lifts the Gm2 taps, the Gm2 sources follow, the
tails deliver slightly less current into the fold nodes, and the output
branch moves the output common mode further up. That path has a gain of
about one, so it drifts slowly while the CMFB is open. The closed loop is
stable, because the CMFB loop gain (88 dB at 1 Hz) makes the one
counterclockwise encirclement that such a pole needs. At ff_hot the path's
gain is below one and the loop gain starts near -14 degrees with no such
pole. The measurement takes the pole count from the starting phase, and it
refuses a loop that starts near 180 degrees without the rising phase of one
right-half-plane pole, so a plain sign error is still caught. The path itself
is not removed in this cut.

The figures are from signoff sim runs of the cmfb bench at each corner on the schematic.
