* =============================================================================
* clkgen.spice : chopper clock phases and static control buffers
* =============================================================================

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

.subckt clkgen_inv A Y AVDD AVSS wn=1 wp=2 l=0.5
XMN Y A AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W={wn} L={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP Y A AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W={wp} L={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

.subckt clkgen_nor2 A B Y AVDD AVSS
XMNA Y   A AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB Y   B AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA mid A AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB Y   B mid  AVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clkgen_nor2

.subckt clkgen_nand2 A B Y AVDD AVSS
XMNA mid A AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB Y   B mid  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA Y   A AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB Y   B AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkgen_nand2

.subckt clkgen_nand3 A B C Y AVDD AVSS
XMNA mida A AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB midb B mida AVSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNC Y    C midb AVSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPA Y    A AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB Y    B AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC Y    C AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkgen_nand3

* Tristate inverter with long data devices, for the slow state nodes
.subckt clkgen_tinv A Y ON OFF AVDD AVSS
* data devices, about 3 uA at full gate drive, 1 pF swings in 0.6 to 1.2 us
XMND nd A  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD pd A  AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enables, minimum size
XMNE Y  ON nd   AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPE Y  OFF pd  AVDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clkgen_tinv

* Keeper with a pull-up about three times its pull-down. Every device that
* drives a state node is long, so no state node can swing within one time
* step. A short pull-up here flipped the held slave within one 92 ns step
* at the default reltol. The ratio still brings the slave up high when an
* operating point falls back on gmin stepping, which drops node sets.
.subckt clkgen_keep A Y ON OFF AVDD AVSS
* pull-down, three long devices in series, about 1 uA
XMND1 n1 A  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND2 n2 A  n1   AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND3 nd A  n2   AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNE  Y  ON nd   AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up, about 3 uA
XMPD  pd A  AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE  Y  OFF pd  AVDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clkgen_keep

* Phase driver for 0.3 pF and its complement for the 0.1 pF dummies. The
* complement passes a transmission gate in place of the phase's first
* inverter, so both outputs are two stages from A and cross within 0.1 ns.
.subckt clkgen_drive A Y YB AVDD AVSS
* phase, fanout about 4 into 0.3 pF
XIA A  ax AVDD AVSS clkgen_inv wn=2 wp=4
XIY ax Y  AVDD AVSS clkgen_inv wn=4 wp=8

* complement, sized with the gate for equal crossings at tt, ss_cold and ff_hot
XTN A  AVDD at AVSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP A  AVSS at AVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIB at YB AVDD AVSS clkgen_inv wn=1.1 wp=2.5
.ends clkgen_drive

* RC delay of the phase feedback. The poly resistor and MIM capacitor hold
* the delay within about 25% over the corners, better than a chain of
* inverters, and the high resistance keeps the load on the driving gate small.
.subckt clkgen_delay A Y AVDD AVSS lr=200
XR A rc AVSS sky130_fd_pr__res_high_po W=0.69 L={lr}
XC rc AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XI1 rc  mid AVDD AVSS clkgen_inv wn=1 wp=2
XI2 mid Y   AVDD AVSS clkgen_inv wn=1 wp=2
.ends clkgen_delay

* Leak of eight long devices in series, about 0.6 uA at full gate drive
.subckt clkgen_leak A B AVDD AVSS
XM1 A  AVDD n1 AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2 n1 AVDD n2 AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3 n2 AVDD n3 AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 n3 AVDD n4 AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 n4 AVDD n5 AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6 n5 AVDD n6 AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM7 n6 AVDD n7 AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8 n7 AVDD B  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clkgen_leak

* RUN is high while CHOP has edges. HOLD is high from any RANGE edge for
* about 12.5 CHOP periods.
.subckt clkgen_guard AVDD AVSS P1 P1B P2 RANGE RUN RUNB HOLD HOLDB

* Watchdog. The dead time of P1 and P2 at every CHOP edge charges 2 pF to
* AVDD, and 70 nA leaks it away, so RUN falls 1.6 to 2.3 periods after the
* last edge. At power-up the capacitor starts empty and RUN stays low until
* the clock runs.
XDN  P1    P2    dead  AVDD AVSS clkgen_nor2
XDI  dead  deadn AVDD AVSS clkgen_inv wn=1 wp=2
* charge switch, 2 pF in about 20 ns
XMWC watch deadn AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCW  watch AVSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XL1  watch l1   AVDD AVSS clkgen_leak
XL2  l1    l2   AVDD AVSS clkgen_leak
XL3  l2    l3   AVDD AVSS clkgen_leak
XL4  l3    l4   AVDD AVSS clkgen_leak
XL5  l4    l5   AVDD AVSS clkgen_leak
XL6  l5    l6   AVDD AVSS clkgen_leak
XL7  l6    l7   AVDD AVSS clkgen_leak
XL8  l7    AVSS AVDD AVSS clkgen_leak
* restoring stages, the first long against the crowbar current of the ramp
XWR1 watch  watchn AVDD AVSS clkgen_inv wn=0.42 wp=1 l=4
XWR2 watchn RUN    AVDD AVSS clkgen_inv wn=1 wp=2
XWR3 RUN    RUNB   AVDD AVSS clkgen_inv wn=1 wp=2

* RANGE edge detector, a 35 ns pulse on either edge
XRD  RANGE rdel AVDD AVSS clkgen_delay lr=350
XX1  RANGE rdel  xa   AVDD AVSS clkgen_nand2
XX2  RANGE xa    xb   AVDD AVSS clkgen_nand2
XX3  rdel  xa    xc   AVDD AVSS clkgen_nand2
XX4  xb    xc    edge AVDD AVSS clkgen_nand2
XXI  edge  edgen AVDD AVSS clkgen_inv wn=1 wp=2

* Range hold. A RANGE edge charges 0.56 pF to AVDD, and a 40 fF capacitor,
* filled from it during P1 and emptied during P2, takes about 6.6% of its
* charge in every CHOP period. The count of periods rests on a capacitor
* ratio and the trip point of the restoring stage, not on a current. The trip
* falls after 12 to 13 shares, so the hold lasts at least 0.3 ms whatever the
* phase of the RANGE edge, and ends about 0.2 ms before the RRL is needed
* again.
* charge switch
XMHC timer edgen AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH  timer AVSS sky130_fd_pr__cap_mim_m3_1 W=16.6 L=16.6
* share switches, minimum size
XMSN timer P1  share AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP timer P1B share AVDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD share P2  AVSS  AVSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS  share AVSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* restoring stages
XHR1 timer  timern AVDD AVSS clkgen_inv wn=0.42 wp=1 l=4
XHR2 timern HOLD   AVDD AVSS clkgen_inv wn=1 wp=2
XHR3 HOLD   HOLDB  AVDD AVSS clkgen_inv wn=1 wp=2
.ends clkgen_guard

* -----------------------------------------------------------------------------
* Clock generator
* -----------------------------------------------------------------------------

.subckt clkgen AVDD AVSS CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0 RRL_EN P1 P1B P2 P2B
+ Q1 Q1B Q2 Q2B SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B EN ENB HOLD HOLDB

* CLK Schmitt trigger
XMN1 clkx  CLK   AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 clkin CLK   clkx AVSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 AVDD  clkin clkx AVSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 clky  CLK   AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 clkin CLK   clky AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 AVSS  clkin clky AVDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Divide by two
* -----------------------------------------------------------------------------

XICK clkin ck  AVDD AVSS clkgen_inv wn=1 wp=2
XICB ck    ckb AVDD AVSS clkgen_inv wn=1 wp=2

* Master follows the inverse of the slave while CLK is low, and the slave
* takes the master's value while CLK is high. Each state node carries 1 pF
* and is charged by long devices, so that it needs about 1 us to swing. A
* latch on gate capacitance alone rang from point to point at the 2 ns steps
* of a CLK edge and flipped with its inputs held.
XMD  slaver  master ckb ck  AVDD AVSS clkgen_tinv
XMK  masterb master ck  ckb AVDD AVSS clkgen_tinv
XSD  masterc slave  ck  ckb AVDD AVSS clkgen_tinv
XSK  slaveb  slave  ckb ck  AVDD AVSS clkgen_keep

* 1 pF each. The bottom plates (metal 3) sit on AVSS, as in every MIM of this
* cell, so their capacitance to the substrate lies across the AVSS tie and
* needs no element. At 12.4 aF/um2 and 41 aF/um of edge over field it is
* about 10 fF here, 18 fF on the watchdog's 2 pF, 3.3 fF on each delay
* capacitor and 1.1 fF on the range hold's 40 fF.
XCM  master AVSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCS  slave  AVSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* Restoring stages, long first inverters against the crowbar current of the
* slow input. The slave's has a weak pull-up, to come up high with its keeper.
XRM  master  masterb AVDD AVSS clkgen_inv wn=0.42 wp=1 l=2
XRM2 masterb masterr AVDD AVSS clkgen_inv wn=1 wp=2
XRM3 masterr masterc AVDD AVSS clkgen_inv wn=1 wp=2
XRS  slave   slaveb  AVDD AVSS clkgen_inv wn=2 wp=0.42 l=4
XRS2 slaveb  slaver  AVDD AVSS clkgen_inv wn=1 wp=2
XRS3 slaver  slavec  AVDD AVSS clkgen_inv wn=1 wp=2

* CHOP is the slave while CLK is low and the master, which the slave is
* about to take, while CLK is high. Both of its edges therefore follow
* the rising edge of CLK by a few gate delays whatever the slow nodes do.
* The third term covers the hazard at the falling edge of CLK.
XAC1 ck      masterr chopa1 AVDD AVSS clkgen_nand2
XAC2 ckb     slaver  chopa2 AVDD AVSS clkgen_nand2
XAC3 masterr slaver  chopa3 AVDD AVSS clkgen_nand2
XOC  chopa1  chopa2  chopa3 chopraw AVDD AVSS clkgen_nand3
XAB1 ck      masterc chopb1 AVDD AVSS clkgen_nand2
XAB2 ckb     slavec  chopb2 AVDD AVSS clkgen_nand2
XAB3 masterc slavec  chopb3 AVDD AVSS clkgen_nand2
XOB  chopb1  chopb2  chopb3 chopbraw AVDD AVSS clkgen_nand3

* CHOP and its complement, equal paths
XIC1 chopraw  chopx  AVDD AVSS clkgen_inv wn=1 wp=2
XIC2 chopx    chop   AVDD AVSS clkgen_inv wn=2 wp=4
XIC3 chopbraw chopbx AVDD AVSS clkgen_inv wn=1 wp=2
XIC4 chopbx   chopb  AVDD AVSS clkgen_inv wn=2 wp=4

* -----------------------------------------------------------------------------
* Non-overlapping P1 and P2
* -----------------------------------------------------------------------------

XNP1 chopb p2late p1n AVDD AVSS clkgen_nor2
XNP2 chop  p1late p2n AVDD AVSS clkgen_nor2

* drivers
XDP1 p1n P1 P1B AVDD AVSS clkgen_drive
XDP2 p2n P2 P2B AVDD AVSS clkgen_drive

* dead time, 32 ns at tt
XLP1 P1 p1late AVDD AVSS clkgen_delay lr=390
XLP2 P2 p2late AVDD AVSS clkgen_delay lr=390

* -----------------------------------------------------------------------------
* Overlapping Q1 and Q2
* -----------------------------------------------------------------------------

XNQ1 chopb q2late q1n AVDD AVSS clkgen_nand2
XNQ2 chop  q1late q2n AVDD AVSS clkgen_nand2

* drivers
XDQ1 q1n Q1 Q1B AVDD AVSS clkgen_drive
XDQ2 q2n Q2 Q2B AVDD AVSS clkgen_drive

* overlap, 18 ns at tt
XLQ1 Q1 q1late AVDD AVSS clkgen_delay lr=240
XLQ2 Q2 q2late AVDD AVSS clkgen_delay lr=240

* -----------------------------------------------------------------------------
* Clock watchdog and range hold
* -----------------------------------------------------------------------------

* RUN gates the RRL enable below, and HOLD opens the RRL's integrator input
XGRD AVDD AVSS P1 P1B P2 RANGE run runb HOLD HOLDB clkgen_guard

* -----------------------------------------------------------------------------
* Static controls
* -----------------------------------------------------------------------------

* Static buffers. SEL80 is the inverse of RANGE.
XIR1 RANGE  SEL80 AVDD AVSS clkgen_inv wn=1 wp=2
XIR2 SEL80  SEL16 AVDD AVSS clkgen_inv wn=1 wp=2
XIT3 TRIM3  T3B   AVDD AVSS clkgen_inv wn=1 wp=2
XBT3 T3B    T3    AVDD AVSS clkgen_inv wn=1 wp=2
XIT2 TRIM2  T2B   AVDD AVSS clkgen_inv wn=1 wp=2
XBT2 T2B    T2    AVDD AVSS clkgen_inv wn=1 wp=2
XIT1 TRIM1  T1B   AVDD AVSS clkgen_inv wn=1 wp=2
XBT1 T1B    T1    AVDD AVSS clkgen_inv wn=1 wp=2
XIT0 TRIM0  T0B   AVDD AVSS clkgen_inv wn=1 wp=2
XBT0 T0B    T0    AVDD AVSS clkgen_inv wn=1 wp=2

* The RRL runs only while the watchdog sees CHOP edges
XIE  RRL_EN run   ENB   AVDD AVSS clkgen_nand2
XBE  ENB    EN    AVDD AVSS clkgen_inv wn=1 wp=2

.ends clkgen
