* =============================================================================
* bias.spice : constant-gm bias with start-up and 2 uA outputs
* =============================================================================

.subckt bias AVDD AVSS IN_GM IP_FCS IN_FCS IP_OUT IN_OUT IP_RRL IN_RRL

* -----------------------------------------------------------------------------
* Constant-gm core
* -----------------------------------------------------------------------------

* PMOS mirror, gm/ID 10 at L 4, 0.17 uA/um
XMP1  pleft  pgate AVDD  AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2  pgate  pgate AVDD  AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC1 ngate  pcasc pleft AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS diode, gm/ID 14 at L 4, 0.16 uA/um
XMN1  ngate  ngate AVSS  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* K = 4 side, four unit devices under one cascode
XMNC2 pgate  ncasc nright AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2A nright ngate degen AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2B nright ngate degen AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2C nright ngate degen AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2D nright ngate degen AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* gm-setting resistor
XRS   degen AVSS AVSS sky130_fd_pr__res_high_po W=1 L=91.8

* -----------------------------------------------------------------------------
* Cascode gate stacks
* -----------------------------------------------------------------------------

* Half-width copies at 1 uA put each mirror drain at its own diode's VGS.
XMP3  ncasc  pgate AVDD  AVDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=4 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMNB2 ncasc  ncasc nstack AVSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMNB1 nstack nstack AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=4 ad=1.74 as=1.74 pd=13.16 ps=13.16

XMPB1 pstack pstack AVDD  AVDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=4 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMPB2 pcasc  pcasc pstack AVDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMN4  pcasc  ngate AVSS  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=4 ad=1.74 as=1.74 pd=13.16 ps=13.16

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

* The hold node powers up low, so kick follows AVDD and drives ngate and ncasc
* up and pcasc down. Once the K = 4 side pulls pgate down, XMPS lifts hold
* and the latch leaves every start-up device off with no static current.
XCH   hold  AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMPS  hold  pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=4 ad=1.74 as=1.74 pd=13.16 ps=13.16
* weak hold-down, two long devices in series
XMNZA hold  kick  zmid AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNZB zmid  kick  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI  kick  hold  AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNI  kick  hold  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick devices
XMSN  AVDD  kick  ngate AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSC  AVDD  kick  ncasc AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP  pcasc kick  AVSS  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

* Sinks, mirrored 1:1 from XMN1
XMOG  sgm   ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCG  IN_GM ncasc sgm  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOF  sfcs  ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCF  IN_FCS ncasc sfcs AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOO  sout  ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCO  IN_OUT ncasc sout AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOR  srrl  ngate AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCR  IN_RRL ncasc srrl AVSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Sources, mirrored 1:1 from XMP2
XMPF  dfcs  pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQF  IP_FCS pcasc dfcs AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO  dout  pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQO  IP_OUT pcasc dout AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPR  drrl  pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQR  IP_RRL pcasc drrl AVDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends bias
