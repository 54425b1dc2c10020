rrl_gain : ripple reduction loop chain gain and Gm4
* =============================================================================
* rrl_gain.sp : Gm4 current ramp under a square output ripple
* =============================================================================

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* CHOP edges fall at t_edge + k T/2, P1 is high at t = 0 so the operating point
* has CH3 closed, and the loop is enabled in the middle of a P1 phase.

.param period=25u half={period/2} edge=20n gap=30n t_edge=6.27u
.param vcm={vdd/2} vpk=1m t_en=50u

* -----------------------------------------------------------------------------
* Supply, bias and static controls
* -----------------------------------------------------------------------------

VDD  AVDD 0 {vdd}
VREF VBIAS 0 {vdd}
IIP  VBIAS IP 2u
IIN  IN 0 2u

VEN  en_s  0 PWL(0 0 {t_en} 0 {t_en+edge} {vdd})
VENB enb_s 0 PWL(0 {vdd} {t_en} {vdd} {t_en+edge} 0)
REN  en_s  EN  1k
RENB enb_s ENB 1k

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------

VP1  p1_s  0 PULSE({vdd} 0 {t_edge-gap/2-edge} {edge} {edge} {half+gap} {period})
VP1B p1b_s 0 PULSE(0 {vdd} {t_edge-gap/2-edge} {edge} {edge} {half+gap} {period})
VP2  p2_s  0 PULSE(0 {vdd} {t_edge+gap/2} {edge} {edge} {half-gap-2*edge} {period})
VP2B p2b_s 0 PULSE({vdd} 0 {t_edge+gap/2} {edge} {edge} {half-gap-2*edge} {period})
RP1  p1_s  P1  1k
RP1B p1b_s P1B 1k
RP2  p2_s  P2  1k
RP2B p2b_s P2B 1k

* -----------------------------------------------------------------------------
* Outputs and fold nodes
* -----------------------------------------------------------------------------
* OUTP - OUTN is +vpk while P1 is high and -vpk while P2 is high.

VOP outp_s 0 PULSE({vcm+vpk/2} {vcm-vpk/2} {t_edge-edge/2} {edge} {edge} {half-edge} {period})
VON outn_s 0 PULSE({vcm-vpk/2} {vcm+vpk/2} {t_edge-edge/2} {edge} {edge} {half-edge} {period})
ROP outp_s OUTP 1k
RON outn_s OUTN 1k
CLP OUTP 0 20p
CLN OUTN 0 20p

VFA FA 0 0.55
VFB FB 0 0.55

XDUT AVDD 0 OUTP OUTN FA FB P1 P1B P2 P2B EN ENB IP IN 0 AVDD rrl

* Integrator outputs, forced only in the second run
VFP force_p 0 1.07
VFN force_n 0 1.07
RFP force_p XDUT.control_p 1e12
RFN force_n XDUT.control_n 1e12

.control
set num_threads=1
save i(vfa) i(vfb) i(vdd) v(xdut.control_p) v(xdut.control_n)

* -----------------------------------------------------------------------------
* Run 1: free integrator, ripple on
* -----------------------------------------------------------------------------

tran 20n 350u 0 50n
let idiff = i(vfa) - i(vfb)
let vdiff = v(xdut.control_p) - v(xdut.control_n)
let vsum  = (v(xdut.control_p) + v(xdut.control_n)) / 2
meas tran i_early avg idiff  from=118.77u to=143.77u
meas tran i_late  avg idiff  from=318.77u to=343.77u
meas tran v_early avg vdiff  from=118.77u to=143.77u
meas tran v_late  avg vdiff  from=318.77u to=343.77u
meas tran vcm3    avg vsum   from=318.77u to=343.77u
meas tran idd     avg i(vdd) from=318.77u to=343.77u

let ramp_a_per_s  = (i_late - i_early) / 200u
let vramp_v_per_s = (v_late - v_early) / 200u
let gm4_ramp_us   = 1e6 * ramp_a_per_s / vramp_v_per_s
let rrl_ugf_khz   = 1e-3 * ramp_a_per_s * 12.5u / (2 * 1m * 2 * pi * 100p)
let idd_ua        = -1e6 * idd
print ramp_a_per_s vramp_v_per_s gm4_ramp_us rrl_ugf_khz idd_ua
set ramp = $&ramp_a_per_s
let v_plus  = vcm3 + 2m
let v_minus = vcm3 - 2m
set v_mid   = $&vcm3
set v_plus  = $&v_plus
set v_minus = $&v_minus

* -----------------------------------------------------------------------------
* Run 2: integrator outputs forced, 4 mV differential step on Gm4
* -----------------------------------------------------------------------------

alter rfp = 1
alter rfn = 1
alter vfp dc = $v_mid
alter vfn dc = $v_mid
tran 20n 20u 0 50n
let idiff = i(vfa) - i(vfb)
meas tran i_zero avg idiff from=15u to=20u
set i_zero = $&i_zero

alter vfp dc = $v_plus
alter vfn dc = $v_minus
tran 20n 20u 0 50n
let idiff = i(vfa) - i(vfb)
meas tran i_step avg idiff from=15u to=20u

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Expected ramp: the demodulated sense current Cs 2 vpk / (T/2) integrates on
* Cint and is scaled by the measured Gm4 (Cs 8 pF, Cint 40 pF, vpk 1 mV). The
* crossover Gm4 Cs / (2 pi Cm Cint) is read from the measured ramp with the
* 100 pF Miller capacitor of the output stage.

let gm4_us           = 1e6 * (i_step - $i_zero) / 4m
let expected_a_per_s = 1e-6 * gm4_us * 8p * 2 * 1m / 12.5u / 40p
let gain_ratio       = $ramp / expected_a_per_s
print gm4_us expected_a_per_s gain_ratio
.endc
.end
