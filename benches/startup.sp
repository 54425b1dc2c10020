* startup : bias and common modes after AVDD ramps of 1 us and 1 ms
* =============================================================================
* startup.sp : start-up with CLK running and the RRL enabled
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

.param t_ramp_fast=1u t_ramp_slow=1m

XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness

* The ramp is a unit waveform scaled to the corner's supply, so the control
* section can change its length with a plain number. CLK and RRL_EN follow
* AVDD, as a board's logic on the same rail would.
VRAMP RAMP 0 PWL(0 0 1u 1)
EVDD  AVDD 0 RAMP 0 {vdd}
VCLKU CLKU 0 PULSE(0 1 0.5u 20n 20n 6.23u 12.5u)
BCLK  CLK_S 0 V = v(AVDD) * v(CLKU)
ERRL  RRL_S 0 AVDD 0 1
VD    VD 0 0
VRANGE RANGE_S 0 0
ET3   T3_S 0 AVDD 0 1
VT2   T2_S 0 0
VT1   T1_S 0 0
VT0   T0_S 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save @m.xh.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] v(outp) v(outn)
+ v(xh.xdut.xcore.xrrl.control_p) v(xh.xdut.xcore.xrrl.control_n)
+ v(xh.xdut.xcore.xrrl.summing_p) v(xh.xdut.xcore.xrrl.summing_n)
tran 10n 200u 0 200n
let ibias = @m.xh.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let outcm = (v(outp) + v(outn)) / 2
let gm3out = (v(xh.xdut.xcore.xrrl.control_p) + v(xh.xdut.xcore.xrrl.control_n)) / 2
let gm3in = (v(xh.xdut.xcore.xrrl.summing_p) + v(xh.xdut.xcore.xrrl.summing_n)) / 2
wrdata startup_fast.txt ibias outcm gm3out gm3in
alter @vramp[pwl] = [ 0 0 1m 1 ]
tran 10n 1.2m 0 200n
let ibias = @m.xh.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let outcm = (v(outp) + v(outn)) / 2
let gm3out = (v(xh.xdut.xcore.xrrl.control_p) + v(xh.xdut.xcore.xrrl.control_n)) / 2
let gm3in = (v(xh.xdut.xcore.xrrl.summing_p) + v(xh.xdut.xcore.xrrl.summing_n)) / 2
wrdata startup_slow.txt ibias outcm gm3out gm3in
.endc
.end
