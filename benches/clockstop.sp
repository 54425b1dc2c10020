* clockstop : CLK stopped for 1 ms with the RRL enabled
* =============================================================================
* clockstop.sp : watchdog and RRL restart across a stopped clock
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

* -----------------------------------------------------------------------------
* Timeline
* -----------------------------------------------------------------------------
* The RRL runs from 50 us in range 80 at zero input. CLK stops low at t_stop
* for 1 ms and then runs again, so the watchdog must force the RRL off while
* it is stopped and the integrator must restart from zero.

.param t_stop=0.4m t_restart=1.4m t_end=1.6m

XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness

VDD   AVDD 0 PWL(0 0 10u {vdd})
VCLKU CLKU 0 PULSE(0 1 2u 20n 20n 6.23u 12.5u)
VGATE GATE 0 PWL(0 1 {t_stop-1u} 1 {t_stop} 0 {t_restart} 0 {t_restart+1n} 1)
BCLK  CLK_S 0 V = {vdd} * v(CLKU) * v(GATE)
VD    VD 0 0
VRANGE RANGE_S 0 0
VRRL  RRL_S 0 PWL(0 0 50u 0 50.02u {vdd})
VT3   T3_S 0 {vdd}
VT2   T2_S 0 0
VT1   T1_S 0 0
VT0   T0_S 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xh.xdut.xcore.p1) v(xh.xdut.xcore.en)
+ v(xh.xdut.xcore.xrrl.control_p) v(xh.xdut.xcore.xrrl.control_n)
tran 20n 1.6m 0 200n
let control = v(xh.xdut.xcore.xrrl.control_p) - v(xh.xdut.xcore.xrrl.control_n)
wrdata clockstop.txt v(outp) v(outn) v(xh.xdut.xcore.p1) v(xh.xdut.xcore.en) control
.endc
.end
