* func : full-scale response in both ranges with the RRL on
* =============================================================================
* func.sp : power-up, full scale in both ranges, range change
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

* -----------------------------------------------------------------------------
* Timeline
* -----------------------------------------------------------------------------
* The input holds negative full scale of range 80 across the range change, so
* the ripple 0.5 ms later shows what the change left on the RRL integrator.

.param fs80=24.3m fs16=60m t_window=50u
.param t_pos80=0.6m t_neg80=1m t_range=1m t_pos16=1.85m t_neg16=2.1m
.param t_edge=1u

XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness

VDD   AVDD 0 PWL(0 0 10u {vdd})
VCLK  CLK_S 0 PULSE(0 {vdd} 2u 20n 20n 6.23u 12.5u)
VD    VD 0 PWL(0 {fs80} {t_pos80} {fs80} {t_pos80+t_edge} {-fs80}
+                {t_range+0.6m} {-fs80} {t_range+0.6m+t_edge} {fs16}
+                {t_pos16} {fs16} {t_pos16+t_edge} {-fs16})
VRANGE RANGE_S 0 PWL(0 0 {t_range} 0 {t_range+20n} {vdd})
VRRL  RRL_S 0 PWL(0 0 50u 0 50.02u {vdd})
VT3   T3_S 0 {vdd}
VT2   T2_S 0 0
VT1   T1_S 0 0
VT0   T0_S 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xh.xdut.xcore.p1)

* VDS and VDSAT of the four fold cascodes
save @m.xh.xdut.xcore.xfcsum.xmcnp.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xh.xdut.xcore.xfcsum.xmcnp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xh.xdut.xcore.xfcsum.xmcnn.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xh.xdut.xcore.xfcsum.xmcnn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xh.xdut.xcore.xfcsum.xmcpp.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xh.xdut.xcore.xfcsum.xmcpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xh.xdut.xcore.xfcsum.xmcpn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xh.xdut.xcore.xfcsum.xmcpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
tran 20n 2.1m 0 200n
let margin_np = abs(@m.xh.xdut.xcore.xfcsum.xmcnp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xh.xdut.xcore.xfcsum.xmcnp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_nn = abs(@m.xh.xdut.xcore.xfcsum.xmcnn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xh.xdut.xcore.xfcsum.xmcnn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_pp = abs(@m.xh.xdut.xcore.xfcsum.xmcpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xh.xdut.xcore.xfcsum.xmcpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_pn = abs(@m.xh.xdut.xcore.xfcsum.xmcpn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xh.xdut.xcore.xfcsum.xmcpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
wrdata func.txt v(outp) v(outn) v(xh.xdut.xcore.p1) margin_np margin_nn margin_pp margin_pn
.endc
.end
