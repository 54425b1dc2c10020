* support_startup : bias start-up after fast and slow AVDD ramps
* =============================================================================
* support_startup.sp : bias start-up after fast and slow AVDD ramps
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* Two copies of the bias, one on a 1 us ramp and one on a 1 ms ramp
.param tfast=1u tslow=1m
VFAST afast 0 PWL(0 0 {tfast} {vdd})
VSLOW aslow 0 PWL(0 0 {tslow} {vdd})

* -----------------------------------------------------------------------------
* Fast ramp
* -----------------------------------------------------------------------------

* IN_GM and IP_FCS are monitored through 0 V sources.
VFGM fgm     fin_gm  0
VFPF fip_fcs fpf     0

* PMOS diodes on the sinks, NMOS diodes on the sources
XFGM fgm fgm afast afast sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFNF fnf fnf afast afast sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFNO fno fno afast afast sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFNR fnr fnr afast afast sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPF fpf fpf 0     0     sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPO fpo fpo 0     0     sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPR fpr fpr 0     0     sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XFAST afast 0 fin_gm fip_fcs fnf fpo fno fpr fnr bias

* -----------------------------------------------------------------------------
* Slow ramp
* -----------------------------------------------------------------------------

* IN_GM and IP_FCS are monitored through 0 V sources.
VSGM sgm     sin_gm  0
VSPF sip_fcs spf     0

* PMOS diodes on the sinks, NMOS diodes on the sources
XSGM sgm sgm aslow aslow sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNF snf snf aslow aslow sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNO sno sno aslow aslow sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNR snr snr aslow aslow sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPF spf spf 0     0     sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPO spo spo 0     0     sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPR spr spr 0     0     sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XSLOW aslow 0 sin_gm sip_fcs snf spo sno spr snr bias

.control
set num_threads=1
save i(vfgm) i(vfpf) i(vsgm) i(vspf) v(xfast.kick) v(xslow.kick)
tran 50n 1.1m 0 50n uic

* -----------------------------------------------------------------------------
* Settling of each monitored output
* -----------------------------------------------------------------------------

* Final values are the mean over the last 50 us.
meas tran fast_gm  avg i(vfgm) from=1.05m to=1.1m
meas tran fast_pf  avg i(vfpf) from=1.05m to=1.1m
meas tran slow_gm  avg i(vsgm) from=1.05m to=1.1m
meas tran slow_pf  avg i(vspf) from=1.05m to=1.1m

if (fast_gm < 1e-6) | (fast_pf < 1e-6) | (slow_gm < 1e-6) | (slow_pf < 1e-6)
  echo "error: a bias copy did not start"
  quit 1
end

let err_fast_gm = abs(i(vfgm)/fast_gm - 1)
let err_fast_pf = abs(i(vfpf)/fast_pf - 1)
let err_slow_gm = abs(i(vsgm)/slow_gm - 1)
let err_slow_pf = abs(i(vspf)/slow_pf - 1)

* Each error starts at 100%, so a last crossing of 5% always exists.
let t_fast_gm = -1
let t_fast_pf = -1
let t_slow_gm = -1
let t_slow_pf = -1
meas tran t_fast_gm when err_fast_gm=0.05 cross=last
meas tran t_fast_pf when err_fast_pf=0.05 cross=last
meas tran t_slow_gm when err_slow_gm=0.05 cross=last
meas tran t_slow_pf when err_slow_pf=0.05 cross=last
if (t_fast_gm < 0) | (t_fast_pf < 0) | (t_slow_gm < 0) | (t_slow_pf < 0)
  echo "error: settling time not measured"
  quit 1
end

let start_fast_us = (max(t_fast_gm, t_fast_pf) - 1u)*1e6
let start_slow_us = (max(t_slow_gm, t_slow_pf) - 1m)*1e6
let start_us = max(max(start_fast_us, start_slow_us), 0)

meas tran kick_fast_v avg v(xfast.kick) from=1.05m to=1.1m
meas tran kick_slow_v avg v(xslow.kick) from=1.05m to=1.1m

print start_fast_us start_slow_us start_us
print kick_fast_v kick_slow_v
.endc

.end
