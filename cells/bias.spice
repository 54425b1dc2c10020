* =============================================================================
* bias.spice : constant-gm bias with start-up and 2 uA outputs
* =============================================================================

.subckt bias AVDD AVSS IN_GM IP_FCS IN_FCS IP_OUT IN_OUT IP_RRL IN_RRL

* -----------------------------------------------------------------------------
* Constant-gm core
* -----------------------------------------------------------------------------

* PMOS mirror, gm/ID 10 at L 8, 0.08 uA/um, 2 uA
XMP1 pleft pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2 pgate pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cascode, gm/ID 16 at L 1
XMPC1 ngate pcasc pleft AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS diode, gm/ID 13 at L 8, 0.08 uA/um, 2 uA
XMN1 ngate ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* K = 4 side, four unit devices in weak inversion under one cascode
XMNC2 pgate  ncasc nright AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2A nright ngate degen  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN2B nright ngate degen  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN2C nright ngate degen  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN2D nright ngate degen  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* 31 kohm sets 2.0 uA at tt and 27 C
XRS degen AVSS AVSS sky130_fd_pr__res_high_po W=1 L=93.5

* -----------------------------------------------------------------------------
* Cascode gate stacks
* -----------------------------------------------------------------------------

* Half-width copies at 1 uA stack a diode and a cascode, so every mirror
* drain sits at the VGS of its own diode (XMN1, XMP2).
XMP3  ncasc  pgate  AVDD   AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNB2 ncasc  ncasc  nstack AVSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMNB1 nstack nstack AVSS   AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

XMPB1 pstack pstack AVDD   AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB2 pcasc  pcasc  pstack AVDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMN4  pcasc  ngate  AVSS   AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

* The hold node powers up low, so kick follows AVDD and drives ngate and ncasc
* up and pcasc down. Once the K = 4 side pulls pgate down, XMPS lifts hold,
* and the latch then leaves every start-up device off with no static current.
XCH hold AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* sense, half-width copy of XMP2
XMPS hold pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* weak hold-down, two long devices in series
XMNZA hold kick zmid AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNZB zmid kick AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch inverter
XMPI kick hold AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNI kick hold AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick devices
XMSN AVDD  kick ngate AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSC AVDD  kick ncasc AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP pcasc kick AVSS  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

* sinks, units of XMN1 under cascodes like XMNC2, about 3% sigma each
XMOG sgm    ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCG IN_GM  ncasc sgm  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOF sfcs   ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCF IN_FCS ncasc sfcs AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOO sout   ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCO IN_OUT ncasc sout AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOR srrl   ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCR IN_RRL ncasc srrl AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sources, units of XMP2 under cascodes like XMPC1, about 2% sigma each
XMPF dfcs   pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQF IP_FCS pcasc dfcs AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO dout   pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQO IP_OUT pcasc dout AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPR drrl   pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQR IP_RRL pcasc drrl AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends bias
