* rrl_loop : ripple reduction loop gain at three tones around its crossover
* =============================================================================
* rrl_loop.sp : RRL loop gain by current injection at the fold nodes
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

* -----------------------------------------------------------------------------
* Injection
* -----------------------------------------------------------------------------
* Three tones of differential current enter the fold nodes beside Gm4, whose
* output is a current source, so the loop gain is the returned Gm4 current
* over the current that reaches the fold nodes. Range 80 is measured first,
* then range 16 after the change has settled. The kit reports a conducting
* PMOS drain current as positive out of its drain. The crossover lies near
* 2 kHz at ss_cold and near 4 kHz at tt, so the two tones that straddle it
* are taken from the three.

.param i_tone=20n f_low=1.25k f_high=3.75k f_top=7.5k t_window=0.8m
.param t_end80=1.25m t_range=1.25m t_end16=2.6m

XH AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness

ILOWA  0 xh.xdut.xcore.fa SIN(0 {i_tone} {f_low})
ILOWB  xh.xdut.xcore.fb 0 SIN(0 {i_tone} {f_low})
IHIGHA 0 xh.xdut.xcore.fa SIN(0 {i_tone} {f_high})
IHIGHB xh.xdut.xcore.fb 0 SIN(0 {i_tone} {f_high})
ITOPA  0 xh.xdut.xcore.fa SIN(0 {i_tone} {f_top})
ITOPB  xh.xdut.xcore.fb 0 SIN(0 {i_tone} {f_top})

VDD   AVDD 0 PWL(0 0 10u {vdd})
VCLK  CLK_S 0 PULSE(0 {vdd} 2u 20n 20n 6.23u 12.5u)
VD    VD 0 0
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
save @m.xh.xdut.xcore.xrrl.xm4n.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xh.xdut.xcore.xrrl.xm4p.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xh.xdut.xcore.xrrl.xm4sn.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xh.xdut.xcore.xrrl.xm4sp.msky130_fd_pr__pfet_g5v0d10v5[id] v(xh.xdut.xcore.p1)
tran 20n 2.6m 0 200n

* Gm4 is two pairs, one on each plate of Cint
let fa_control = @m.xh.xdut.xcore.xrrl.xm4n.msky130_fd_pr__pfet_g5v0d10v5[id]
let fb_control = @m.xh.xdut.xcore.xrrl.xm4p.msky130_fd_pr__pfet_g5v0d10v5[id]
let fa_summing = @m.xh.xdut.xcore.xrrl.xm4sn.msky130_fd_pr__pfet_g5v0d10v5[id]
let fb_summing = @m.xh.xdut.xcore.xrrl.xm4sp.msky130_fd_pr__pfet_g5v0d10v5[id]
let into_fa = fa_control + fa_summing
let into_fb = fb_control + fb_summing
let i_gm4 = (into_fa - into_fb) / 2
wrdata rrl_loop.txt i_gm4 v(xh.xdut.xcore.p1)
.endc
.end
