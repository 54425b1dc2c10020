* idle : supply current at zero input with the RRL on
* =============================================================================
* idle.sp : supply current over whole chopper periods
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

.param t_end=300u t_window=100u

XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness

VDD   AVDD 0 PWL(0 0 10u {vdd})
VCLK  CLK_S 0 PULSE(0 {vdd} 2u 20n 20n 6.23u 12.5u)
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
save i(vdd) v(xh.xdut.xcore.p1)
tran 20n 300u 0 200n
wrdata idle.txt i(vdd) v(xh.xdut.xcore.p1)
.endc
.end
