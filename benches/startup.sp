* startup : bias start-up after AVDD ramps of 1 us and 1 ms
* =============================================================================
* startup.sp : bias core current after a fast and a slow supply ramp
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

.param t_ramp_fast=1u t_ramp_slow=1m

XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness

* The ramp is a unit waveform scaled to the corner's supply, so the control
* section can change its length with a plain number.
VRAMP RAMP 0 PWL(0 0 1u 1)
EVDD  AVDD 0 RAMP 0 {vdd}
VCLK  CLK_S 0 0
VD    VD 0 0
VRANGE RANGE_S 0 0
VRRL  RRL_S 0 0
VT3   T3_S 0 0
VT2   T2_S 0 0
VT1   T1_S 0 0
VT0   T0_S 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save @m.xh.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 100u 0 50n
let ibias = @m.xh.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata startup_fast.txt ibias
alter @vramp[pwl] = [ 0 0 1m 1 ]
tran 10n 1.1m 0 200n
let ibias = @m.xh.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata startup_slow.txt ibias
.endc
.end
