* ripple : offset and ripple at zero input, RRL off then on, both ranges
* =============================================================================
* ripple.sp : RRL-off and RRL-on ripple in each range
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

* -----------------------------------------------------------------------------
* Timeline
* -----------------------------------------------------------------------------
* Each RRL-on window opens 0.7 ms after enable, six RRL time constants at the
* slowest corner (crossover near 1.4 kHz). The RRL is disabled again, which
* clears its integrator, before range 16 is measured.

.param t_window=100u
.param t_off80=0.4m t_on80=1.2m t_off16=1.6m t_on16=2.4m

XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness

VDD   AVDD 0 PWL(0 0 10u {vdd})
VCLK  CLK_S 0 PULSE(0 {vdd} 2u 20n 20n 6.23u 12.5u)
VD    VD 0 0
VRANGE RANGE_S 0 PWL(0 0 {t_on80} 0 {t_on80+20n} {vdd})
VRRL  RRL_S 0 PWL(0 0 {t_off80} 0 {t_off80+20n} {vdd} {t_on80} {vdd} {t_on80+20n} 0
+                 {t_off16} 0 {t_off16+20n} {vdd})
VT3   T3_S 0 {vdd}
VT2   T2_S 0 0
VT1   T1_S 0 0
VT0   T0_S 0 0

.options reltol=1e-5
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn)
tran 20n 2.4m 0 50n
wrdata ripple.txt v(outp) v(outn)
.endc
.end
