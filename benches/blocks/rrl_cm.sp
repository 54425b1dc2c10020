rrl_cm : common-mode loops of the Gm3 integrator
* =============================================================================
* rrl_cm.sp : common-mode impedance of the integrator nodes
* =============================================================================

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* CH3 is held in P1 and EN is low, so the operating point is defined. A
* common-mode current into the control nodes sees 1/(G (1 + 1/T)), whose
* peaking over its 30 kHz value reads the damping of the two common-mode loops
* together (a second-order loop with 60 degrees of margin peaks by 0.25 dB).

.param vcm={vdd/2}

* -----------------------------------------------------------------------------
* Supply, bias and static controls
* -----------------------------------------------------------------------------

VDD  AVDD 0 {vdd}
VREF VBIAS 0 {vdd}
IIP  VBIAS IP 2u
IIN  IN 0 2u

VEN  en_s  0 0
VENB enb_s 0 {vdd}
REN  en_s  EN  1k
RENB enb_s ENB 1k

VP1  p1_s  0 {vdd}
VP1B p1b_s 0 0
VP2  p2_s  0 0
VP2B p2b_s 0 {vdd}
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

IACP 0 XDUT.control_p DC 0 AC 0.5
IACN 0 XDUT.control_n DC 0 AC 0.5

.control
set num_threads=1
ac dec 50 30k 30meg

* -----------------------------------------------------------------------------
* Peaking and low-frequency conductance
* -----------------------------------------------------------------------------

let zcm = abs((v(xdut.control_p) + v(xdut.control_n)) / 2)
meas ac z_ref find zcm at=30k
meas ac z_max max zcm
let cm_peaking_db = 20 * log10(z_max / z_ref)
let cm_conductance_us = 1e6 / z_ref
print cm_peaking_db cm_conductance_us
.endc
.end
