rrl_node : capacitance of the CB1 and CH3 buffer nodes
* =============================================================================
* rrl_node.sp : buffer node capacitance with CH3 open
* =============================================================================

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* Both CH3 phases are held low, so each buffer node sees only its own devices,
* dummies and wire load. The capacitance is read from the imaginary part of
* the node admittance at 1 MHz, where the 1 Mohm bias paths add only to the
* real part.

.param vcm={vdd/2} vnode=1.1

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

VP1  p1_s  0 0
VP1B p1b_s 0 {vdd}
VP2  p2_s  0 0
VP2B p2b_s 0 {vdd}
RP1  p1_s  P1  1k
RP1B p1b_s P1B 1k
RP2  p2_s  P2  1k
RP2B p2b_s P2B 1k

* -----------------------------------------------------------------------------
* Outputs, fold nodes and DC paths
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

* With CH3 open the buffer and summing nodes have no DC path of their own.
VNODE node_s 0 {vnode}
RBP   node_s XDUT.buffer_p  1meg
RBN   node_s XDUT.buffer_n  1meg
RSP   node_s XDUT.summing_p 1g

IACP 0 XDUT.buffer_p DC 0 AC 1
IACN 0 XDUT.buffer_n DC 0 AC 0

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Capacitance from the imaginary part of the node admittance
* -----------------------------------------------------------------------------

op
print v(xdut.buffer_p) v(xdut.buffer_n) v(xdut.summing_p)
ac lin 1 1meg 1meg
let cnode_p_ff = 1e15 * real(imag(1 / v(xdut.buffer_p))) / (2 * pi * 1meg)
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 1meg 1meg
let cnode_n_ff = 1e15 * real(imag(1 / v(xdut.buffer_n))) / (2 * pi * 1meg)
let cnode_p_ff = ac1.cnode_p_ff
print cnode_p_ff cnode_n_ff
.endc
.end
