* ripple : offset and ripple at zero input, RRL off then on, both ranges
* =============================================================================
* ripple.sp : RRL-off and RRL-on ripple in each range
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

* -----------------------------------------------------------------------------
* Timeline
* -----------------------------------------------------------------------------
* The RRL runs from power-up in range 80, and its window opens 0.6 ms after
* enable. Disabling the RRL clears its integrator, so the RRL-off windows
* follow it after the main loop has settled, and range 16 is then measured
* off and on in the same way. The range hold keeps the gain-16 RRL from its
* integrator until about 1.1 ms, which leaves 0.4 ms before its window ends,
* seven RRL time constants at ss_cold (crossover near 2.9 kHz).

.param t_window=25u
.param t_on80=0.675m t_off80=0.775m t_range=0.775m t_off16=0.875m t_on16=1.5m
.param t_enable80=50u t_enable16=0.875m

XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness

VDD   AVDD 0 PWL(0 0 10u {vdd})
VCLK  CLK_S 0 PULSE(0 {vdd} 2u 20n 20n 6.23u 12.5u)
VD    VD 0 0
VRANGE RANGE_S 0 PWL(0 0 {t_range} 0 {t_range+20n} {vdd})
VRRL  RRL_S 0 PWL(0 0 {t_enable80} 0 {t_enable80+20n} {vdd} {t_on80} {vdd} {t_on80+20n} 0
+                 {t_enable16} 0 {t_enable16+20n} {vdd})
VT3   T3_S 0 {vdd}
VT2   T2_S 0 0
VT1   T1_S 0 0
VT0   T0_S 0 0

* The default reltol and a 200 ns largest step put every 40 kHz figure of
* the smallest-offset sample within 0.5 uV of a run at reltol 1e-5.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xh.xdut.xcore.p1)
tran 20n 1.5m 0 200n
rusage all
wrdata ripple.txt v(outp) v(outn) v(xh.xdut.xcore.p1)
.endc
.end
