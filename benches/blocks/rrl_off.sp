rrl_off : ripple reduction loop held off
* =============================================================================
* rrl_off.sp : integrator reset and Gm4 balance with EN low
* =============================================================================

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* CHOP edges fall at t_edge + k T/2, P1 is high at t = 0 so the operating point
* has CH3 closed. The loop runs from t_en with the ripple applied, so that Cint
* holds a charge when EN falls again at t_off.

.param period=25u half={period/2} edge=20n gap=30n t_edge=6.27u
.param vcm={vdd/2} vpk=1m t_en=50u t_off=300u

* -----------------------------------------------------------------------------
* Supply, bias and static controls
* -----------------------------------------------------------------------------

VDD  AVDD 0 {vdd}
VREF VBIAS 0 {vdd}
IIP  VBIAS IP 2u
IIN  IN 0 2u

VEN  en_s  0 PWL(0 0 {t_en} 0 {t_en+edge} {vdd} {t_off} {vdd} {t_off+edge} 0)
VENB enb_s 0 PWL(0 {vdd} {t_en} {vdd} {t_en+edge} 0 {t_off} 0 {t_off+edge} {vdd})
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

.control
set num_threads=1
save i(vfa) i(vfb) v(xdut.control_p) v(xdut.control_n) v(xdut.summing_p) v(xdut.summing_n)
tran 20n 450u 0 50n

* -----------------------------------------------------------------------------
* Before and after EN falls
* -----------------------------------------------------------------------------
* Cint is read across its own plates, control_p to summing_n and control_n to
* summing_p, so a common-mode charge does not count.

let idiff = i(vfa) - i(vfb)
let vcint = (v(xdut.control_p) - v(xdut.summing_n)) - (v(xdut.control_n) - v(xdut.summing_p))
meas tran i_on   avg idiff from=268.77u to=293.77u
meas tran v_on   avg vcint from=268.77u to=293.77u
meas tran i_off  avg idiff from=418.77u to=443.77u
meas tran v_off  avg vcint from=418.77u to=443.77u
let gm4_on_na   = 1e9 * abs(i_on)
let cint_on_mv  = 1e3 * abs(v_on)
let gm4_off_na  = 1e9 * abs(i_off)
let cint_off_uv = 1e6 * abs(v_off)
print gm4_on_na cint_on_mv gm4_off_na cint_off_uv
.endc
.end
