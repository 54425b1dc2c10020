rrl_ie stopped when clocked by clkgen
=====================================

1 Failure
---------

The rrl_ie bench must clock CH3 from clkgen, because I_e depends on the P1
and P2 high times and on how the dummy phases sit against their main
phases. Clocked by clkgen at reltol 1e-6 the transient stopped with
"timestep too small". On the cells of commit 20ca400 it stopped at 21.16 us
on tt sample 1, also with gear integration, abstol 1e-12 or the tie source
removed, so the bench went back to ideal pulses.

2 Mechanism
-----------

The deck of the nominal tt sample was run in ngspice with the present rrl
cell, clkgen and the options of the ideal-clock bench (reltol 1e-6, abstol
1e-15, vntol 1e-9, chgtol 1e-18) over 60 us, changing one option at a time.
Each run that stopped named the inner source node of a long NMOS diode at a
clkgen edge.

=====  ============================  ====================================
No.    Options                       Result
=====  ============================  ====================================
1      as the ideal-clock bench      stopped at 2.014 us, the first CLK
                                     edge, on the source node of XMID
                                     (trim diode, W 4 L 16)
2      reltol 1e-5                   stopped at 21.158 us on the source
                                     node of XMOE (lower Gm3 load diode,
                                     W 4 L 20)
3      vntol 1e-6                    stopped at 8.265 us on the branch of
                                     the tie source
4      chgtol at its default 1e-14   ran to 60 us in 35 s
=====  ============================  ====================================

chgtol is the floor of the charge error that the step control accepts on
every capacitance. The likely reading is that 1e-18 C lies below what the
fast clkgen edges leave as error on the small capacitances of those inner
nodes, so the step was cut down to its minimum. The ideal pulses, with
20 ns edges behind 1 kohm, never stopped a run at 1e-18.

The default chgtol changes I_e by very little. The ideal-clock bench at
chgtol 1e-14 gave 2.522 and 2.152 pA on tt samples 1 and 8, against 2.513
and 2.140 pA at 1e-18 (same samples, signoff's start-up file), which is
within 0.6%.

3 Fix
-----

rrl_ie now runs clkgen with its CLK at 80 kHz through 1 kohm, its RRL_EN
through the watchdog and its HOLD into rrl, at reltol 1e-6, abstol 1e-15,
vntol 1e-9 and the default chgtol. clkgen is listed in the rrl configuration
so that its mismatch is drawn as well. The drift is read over 200 us (118.77
to 343.77 us) instead of 400 us, because each sample takes about 3.5 CPU
minutes at tt even so, against 7 CPU seconds with ideal pulses over 550 us.
Two tt samples gave 3.32 and 2.22 pA over 400 us with the first whole-sink
common-mode loop, and 3.18 and 2.20 pA over 200 us with the loop as built,
which differs only in its common-mode devices. A whole run of the rrl
configuration (three corners of ten samples) takes about 100 CPU minutes
more than with ideal pulses.

The figures of the clocked bench are in the note on the integrator error
current (Integrator error current above its 5 pA budget, section 3).
