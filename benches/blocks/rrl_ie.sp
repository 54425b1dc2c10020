rrl_ie : integrator input error current of the ripple reduction loop
* =============================================================================
* rrl_ie.sp : integrator drift with the sense inputs held
* =============================================================================

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* CHOP edges fall at t_edge + k T/2, P1 is high at t = 0 so the operating point
* has CH3 closed, and the loop is enabled in the middle of a P1 phase.

.param period=25u half={period/2} edge=20n gap=30n t_edge=6.27u
.param vcm={vdd/2} t_en=50u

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

VOP outp_s 0 {vcm}
VON outn_s 0 {vcm}
ROP outp_s OUTP 1k
RON outn_s OUTN 1k
CLP OUTP 0 20p
CLN OUTN 0 20p

VFA FA 0 0.55
VFB FB 0 0.55

XDUT AVDD 0 OUTP OUTN FA FB P1 P1B P2 P2B EN ENB IP IN 0 AVDD rrl

* The drift is a few uV over the window, so the tolerances are tight.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18

.control
set num_threads=1
save v(xdut.control_p) v(xdut.control_n) v(xdut.summing_p) v(xdut.summing_n)
tran 20n 550u 0 50n

* -----------------------------------------------------------------------------
* Drift over 400 us
* -----------------------------------------------------------------------------
* Whole-period averages cancel the chopped triangle on Cint. The current is
* the one that flows into one summing node and out of the other.

* An avg over a window past the last time point reads 0, so the end of the
* run is checked first.
let t_last = time[length(time) - 1]
if t_last < 549u
  echo "error: the transient stopped at $&t_last s, before the drift windows"
  quit 1
end

let vdiff = v(xdut.control_p) - v(xdut.control_n)
let vin = v(xdut.summing_p) - v(xdut.summing_n)
let v_early = 1e30
let v_late  = 1e30
let v_input = 1e30
let v_swing = 1e30
meas tran v_early avg vdiff from=118.77u to=143.77u
meas tran v_late  avg vdiff from=518.77u to=543.77u
meas tran v_input avg vin   from=518.77u to=543.77u
meas tran v_swing pp  vdiff from=518.77u to=531.27u
if (v_early > 1e29) | (v_late > 1e29) | (v_input > 1e29) | (v_swing > 1e29)
  echo "error: a drift window was not measured"
  quit 1
end

let drift_v_per_s = (v_late - v_early) / 400u
let ie_pa = 1e12 * 40p * abs(drift_v_per_s) / 2
let gm3_offset_uv = 1e6 * v_input
let buffer_dm_na  = 1e9 * 40p * v_swing / (2 * 12.5u)
print drift_v_per_s ie_pa gm3_offset_uv buffer_dm_na
.endc
.end
