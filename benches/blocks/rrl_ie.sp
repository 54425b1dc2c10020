rrl_ie : integrator input error current of the ripple reduction loop
* =============================================================================
* rrl_ie.sp : integrator drift with the sense inputs held
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, bias and clocks
* -----------------------------------------------------------------------------
* CH3 runs from the clock generator, dummy phases and hold gates included,
* because I_e depends on the P1 and P2 high times and on how P1B and P2B sit
* against P1 and P2. The loop is enabled once the divider runs.

.param vcm={vdd/2} t_en=50u edge=20n

VDD  AVDD 0 {vdd}
VREF VBIAS 0 {vdd}
IIP  VBIAS IP 2u
IIN  IN 0 2u

VCLK clk_s 0 PULSE(0 {vdd} 2u {edge} {edge} 6.23u 12.5u)
RCLK clk_s CLK 1k
VEN  en_s  0 PWL(0 0 {t_en} 0 {t_en+edge} {vdd})
VTIE TIE 0 0

XCLK AVDD 0 CLK TIE TIE TIE TIE TIE en_s P1 P1B P2 P2B Q1 Q1B Q2 Q2B
+ SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B EN ENB HOLD HOLDB clkgen

* Gate loads of CH1, CH1F and CH2 on the phases
CP1  P1  0 0.25p
CP2  P2  0 0.25p
CP1B P1B 0 0.1p
CP2B P2B 0 0.1p
CQ1  Q1  0 0.3p
CQ2  Q2  0 0.3p
CQ1B Q1B 0 0.1p
CQ2B Q2B 0 0.1p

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

XDUT AVDD 0 OUTP OUTN FA FB P1 P1B P2 P2B EN ENB IP IN HOLD HOLDB rrl

* The drift is a few uV over the window, so the tolerances are tight. chgtol
* stays at its default, because at 1e-18 the step control gave up at the
* clkgen edges on the inner source nodes of the long diodes.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save v(xdut.control_p) v(xdut.control_n) v(xdut.summing_p) v(xdut.summing_n)
tran 20n 350u 0 50n

* -----------------------------------------------------------------------------
* Drift over 200 us
* -----------------------------------------------------------------------------
* Whole-period averages cancel the chopped triangle on Cint. The current is
* the one that flows into one summing node and out of the other.

* An avg over a window past the last time point reads 0, so the end of the
* run is checked first.
let t_last = time[length(time) - 1]
if t_last < 349u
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
meas tran v_late  avg vdiff from=318.77u to=343.77u
meas tran v_input avg vin   from=318.77u to=343.77u
meas tran v_swing pp  vdiff from=318.77u to=343.77u
if (v_early > 1e29) | (v_late > 1e29) | (v_input > 1e29) | (v_swing > 1e29)
  echo "error: a drift window was not measured"
  quit 1
end

let drift_v_per_s = (v_late - v_early) / 200u
let ie_pa = 1e12 * 40p * abs(drift_v_per_s) / 2
let gm3_offset_uv = 1e6 * v_input
let buffer_dm_na  = 1e9 * 40p * v_swing / (2 * 12.5u)
print drift_v_per_s ie_pa gm3_offset_uv buffer_dm_na
.endc
.end
