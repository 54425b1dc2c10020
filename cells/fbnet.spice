* =============================================================================
* fbnet.spice : feedback string, range mux and gain trim
* =============================================================================

.subckt fbnet OUTP OUTN FBP FBN SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B AVSS

* Every string resistor is 16 um wide so that the poly width bias of the process
* corners cancels in the gain. Each section has about one contact head per
* 4 kohm, which keeps the gain flat over temperature because the heads have
* no temperature coefficient.

* Unit area is set by the tap offset, not the gain. The string's common-mode
* current drops 68 mV across the gain-16 tap, and side-to-side mismatch of the
* tap ratio turns that into an offset no chopper sees. At 2.06 %.um for the
* body, 4 kohm units of 16 x 196 um give about 11 uV sigma at gain 16, against
* 22 uV for the 8 um units.

* -----------------------------------------------------------------------------
* Positive side
* -----------------------------------------------------------------------------

* Rc, eighteen 4 kohm units and one 1.7 kohm unit
XRCP1  OUTP  rcp1   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP2  rcp1  rcp2   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP3  rcp2  rcp3   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP4  rcp3  rcp4   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP5  rcp4  rcp5   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP6  rcp5  rcp6   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP7  rcp6  rcp7   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP8  rcp7  rcp8   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP9  rcp8  rcp9   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP10 rcp9  rcp10  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP11 rcp10 rcp11  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP12 rcp11 rcp12  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP13 rcp12 rcp13  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP14 rcp13 rcp14  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP15 rcp14 rcp15  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP16 rcp15 rcp16  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP17 rcp16 rcp17  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP18 rcp17 rcp18  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCP19 rcp18 trim4p AVSS sky130_fd_pr__res_high_po W=16 L=83.40

* Trim, 152, 304, 608 and 1216 ohm from one 608 ohm unit. Switches of W 160
* give 17 ohm each at tt, about 70 ohm for the four in series.
XRTP3A trim4p seg3px AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTP3B seg3px seg3p  AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XMTP3 seg3p  T3  trim3p AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMBP3 trim4p T3B trim3p AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

XRTP2 trim3p seg2p AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XMTP2 seg2p  T2  trim2p AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMBP2 trim3p T2B trim2p AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

XRTP1A trim2p seg1p AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTP1B trim2p seg1p AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XMTP1 seg1p  T1  trim1p AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMBP1 trim2p T1B trim1p AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

XRTP0A trim1p seg0p AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTP0B trim1p seg0p AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTP0C trim1p seg0p AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTP0D trim1p seg0p AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XMTP0 seg0p  T0  tap16p AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMBP0 trim1p T0B tap16p AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Rb, four parallel strings of four 4 kohm units
XRBP11 tap16p rbp11  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP12 rbp11  rbp12  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP13 rbp12  rbp13  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP14 rbp13  tap80p AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP21 tap16p rbp21  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP22 rbp21  rbp22  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP23 rbp22  rbp23  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP24 rbp23  tap80p AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP31 tap16p rbp31  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP32 rbp31  rbp32  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP33 rbp32  rbp33  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP34 rbp33  tap80p AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP41 tap16p rbp41  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP42 rbp41  rbp42  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP43 rbp42  rbp43  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBP44 rbp43  tap80p AVSS sky130_fd_pr__res_high_po W=16 L=195.91

* Ra, four 4 kohm units in parallel
XRAP1 tap80p common AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRAP2 tap80p common AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRAP3 tap80p common AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRAP4 tap80p common AVSS sky130_fd_pr__res_high_po W=16 L=195.91

* range mux, 140 ohm each at tt
XMRP80 tap80p SEL80 FBP AVSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP16 tap16p SEL16 FBP AVSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* -----------------------------------------------------------------------------
* Negative side
* -----------------------------------------------------------------------------

* Rc, eighteen 4 kohm units and one 1.7 kohm unit
XRCN1  OUTN  rcn1   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN2  rcn1  rcn2   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN3  rcn2  rcn3   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN4  rcn3  rcn4   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN5  rcn4  rcn5   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN6  rcn5  rcn6   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN7  rcn6  rcn7   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN8  rcn7  rcn8   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN9  rcn8  rcn9   AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN10 rcn9  rcn10  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN11 rcn10 rcn11  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN12 rcn11 rcn12  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN13 rcn12 rcn13  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN14 rcn13 rcn14  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN15 rcn14 rcn15  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN16 rcn15 rcn16  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN17 rcn16 rcn17  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN18 rcn17 rcn18  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRCN19 rcn18 trim4n AVSS sky130_fd_pr__res_high_po W=16 L=83.40

* Trim, 152, 304, 608 and 1216 ohm from one 608 ohm unit. Switches of W 160
* give 17 ohm each at tt, about 70 ohm for the four in series.
XRTN3A trim4n seg3nx AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTN3B seg3nx seg3n  AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XMTN3 seg3n  T3  trim3n AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMBN3 trim4n T3B trim3n AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

XRTN2 trim3n seg2n AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XMTN2 seg2n  T2  trim2n AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMBN2 trim3n T2B trim2n AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

XRTN1A trim2n seg1n AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTN1B trim2n seg1n AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XMTN1 seg1n  T1  trim1n AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMBN1 trim2n T1B trim1n AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

XRTN0A trim1n seg0n AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTN0B trim1n seg0n AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTN0C trim1n seg0n AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XRTN0D trim1n seg0n AVSS sky130_fd_pr__res_high_po W=16 L=28.68
XMTN0 seg0n  T0  tap16n AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMBN0 trim1n T0B tap16n AVSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Rb, four parallel strings of four 4 kohm units
XRBN11 tap16n rbn11  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN12 rbn11  rbn12  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN13 rbn12  rbn13  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN14 rbn13  tap80n AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN21 tap16n rbn21  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN22 rbn21  rbn22  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN23 rbn22  rbn23  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN24 rbn23  tap80n AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN31 tap16n rbn31  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN32 rbn31  rbn32  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN33 rbn32  rbn33  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN34 rbn33  tap80n AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN41 tap16n rbn41  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN42 rbn41  rbn42  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN43 rbn42  rbn43  AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRBN44 rbn43  tap80n AVSS sky130_fd_pr__res_high_po W=16 L=195.91

* Ra, four 4 kohm units in parallel
XRAN1 tap80n common AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRAN2 tap80n common AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRAN3 tap80n common AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRAN4 tap80n common AVSS sky130_fd_pr__res_high_po W=16 L=195.91

* range mux, 140 ohm each at tt
XMRN80 tap80n SEL80 FBN AVSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRN16 tap16n SEL16 FBN AVSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* -----------------------------------------------------------------------------
* Common node and dummies
* -----------------------------------------------------------------------------

XRG common AVSS AVSS sky130_fd_pr__res_high_po W=2 L=125.4

* Ra and Rb array dummies
XRD1 AVSS AVSS AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRD2 AVSS AVSS AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRD3 AVSS AVSS AVSS sky130_fd_pr__res_high_po W=16 L=195.91
XRD4 AVSS AVSS AVSS sky130_fd_pr__res_high_po W=16 L=195.91

* estimated wire load at the Gm2 gates
CwFBP FBP AVSS 20f
CwFBN FBN AVSS 20f

.ends fbnet
