core_edge: charge that each chopper edge delivers into the Miller capacitors
* =============================================================================
* core_edge.sp : chopper edge charge into the Miller capacitors
* =============================================================================

* -----------------------------------------------------------------------------
* Clock timing
* -----------------------------------------------------------------------------
* Delays from each CHOP edge and edge times of clkgen at tt with its core
* loads. The dummy phases lead their main phases by dummy_lead, and the Q
* phases lead their own complements by q_lead.

.param period=25u half=12.5u first_edge=5u
.param p_break=1.9n dead=31.8n dummy_lead=1.1n
.param q_make=1.1n overlap=17.4n q_lead=0.5n
.param p_edge=1.8n q_edge=0.75n dummy_edge=1.2n
.param chop_p=1 chop_n=1 chop_l=1 dummies=1 inull=0

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------

VDD      AVDD    0       {vdd}
VSS      AVSS    0       0

IBGM     IN_GM   AVSS    2u
IBFN     IN_FCS  AVSS    2u
IBFP     AVDD    IP_FCS  2u
IBON     IN_OUT  AVSS    2u
IBOP     AVDD    IP_OUT  2u

* -----------------------------------------------------------------------------
* Clock phases through the driver impedance
* -----------------------------------------------------------------------------
* chop_p = 0 holds CH1 and CH1F in P2, chop_n = 0 holds CH2N in Q2, chop_l = 0
* holds CH2P in Q2, and dummies = 0 holds the dummy phases high.

VP1      CP1     0       pulse(0 {chop_p*vdd} {first_edge+p_break+dead-p_edge/2} {p_edge} {p_edge} {half-dead-p_edge} {period})
VP2      CP2     0       pulse({vdd} {(1-chop_p)*vdd} {first_edge+p_break-p_edge/2} {p_edge} {p_edge} {half+dead-p_edge} {period})
VP1B     CP1B    0       pulse({vdd} {(1-chop_p*dummies)*vdd} {first_edge+p_break+dead-dummy_lead-dummy_edge/2} {dummy_edge} {dummy_edge} {half-dead-dummy_edge} {period})
VP2B     CP2B    0       pulse({(1-dummies)*vdd} {(1-(1-chop_p)*dummies)*vdd} {first_edge+p_break-dummy_lead-dummy_edge/2} {dummy_edge} {dummy_edge} {half+dead-dummy_edge} {period})

VQ1      CQ1     0       pulse(0 {chop_n*vdd} {first_edge+q_make-q_edge/2} {q_edge} {q_edge} {half+overlap-q_edge} {period})
VQ2      CQ2     0       pulse({vdd} {(1-chop_n)*vdd} {first_edge+q_make+overlap-q_edge/2} {q_edge} {q_edge} {half-overlap-q_edge} {period})
VQ1B     CQ1B    0       pulse({vdd} {(1-chop_l)*vdd} {first_edge+q_make-q_lead-q_edge/2} {q_edge} {q_edge} {half+overlap-q_edge} {period})
VQ2B     CQ2B    0       pulse(0 {chop_l*vdd} {first_edge+q_make+overlap-q_lead-q_edge/2} {q_edge} {q_edge} {half-overlap-q_edge} {period})

RP1      CP1     P1      100
RP1B     CP1B    P1B     100
RP2      CP2     P2      100
RP2B     CP2B    P2B     100
RQ1      CQ1     Q1      100
RQ1B     CQ1B    Q1B     100
RQ2      CQ2     Q2      100
RQ2B     CQ2B    Q2B     100

* -----------------------------------------------------------------------------
* Bridge, feedback string and loads
* -----------------------------------------------------------------------------

VBP      BP      0       0.6
VBN      BN      0       0.6
RSP      BP      INP     5.7k
RSN      BN      INN     5.7k
CSPIN    INP     0       5p
CSNIN    INN     0       5p

RCP      OUTP    T16P    75k
RBP      T16P    FBP     4k
RAP      FBP     X       1k
RCN      OUTN    T16N    75k
RBN      T16N    FBN     4k
RAN      FBN     X       1k
RG       X       AVSS    23k

* 20 pF load and 8 pF of ripple-loop sense capacitor per output
CLP      OUTP    AVSS    28p
CLN      OUTN    AVSS    28p

* Gm4 bias current into each fold node, with the differential part that the
* RRL settles to. inull is found before each run, because the Miller current
* ramps through the 5 pF gate capacitors of outab otherwise step the cascode
* sources at every edge, which the RRL removes in the amplifier.
IG4A     AVDD    FA      {1u+inull}
IG4B     AVDD    FB      {1u-inull}

* -----------------------------------------------------------------------------
* Core, with the Miller currents sensed at the cascode sources
* -----------------------------------------------------------------------------

XGM  AVDD AVSS IN_GM S1 S2 gm12_tail
XGM12 AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B S1 S2 gm12
XFC  AVDD AVSS FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP GPN GNN CPP CPN fcsum
XOUT AVDD AVSS OUTP OUTN GPP GNP GPN GNN MILLERP MILLERN CMC IP_OUT IN_OUT
+ PMILLERP PMILLERN outab

* NMOS and PMOS shares of each Miller capacitor
VMP      CSP     MILLERP  0
VMN      CSN     MILLERN  0
VPP      CPP     PMILLERP 0
VPN      CPN     PMILLERN 0

.options reltol=1e-5 abstol=1e-14 chgtol=1e-18

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vmp) i(vmn) i(vpp) i(vpn) v(outp) v(outn)

* Each probe first runs to find the differential Gm4 current that nulls the
* chopped Miller current, then runs again with it. The two averaging windows
* keep 2 us from the edges and lie inside the first run, because ngspice clamps a
* window that overruns the run and returns a wrong average without an error.

* Clocks of clkgen
tran 2n 67.5u 0 50n
let idiff = i(vmp) + i(vpp) - i(vmn) - i(vpn)
meas tran low avg idiff from=44.5u to=53u
meas tran high avg idiff from=57u to=65.5u
let null = (low - high) / 4
let null_na = 1e9 * null
echo "edge_null_na = $&null_na"
alterparam inull=$&null
reset
tran 2n 105u 0 50n
wrdata edge_edge.txt i(vmp) i(vmn) i(vpp) i(vpn) v(outp) v(outn)

* CH2N and CH2P without overlap, so the cascode sources are never tied
alterparam overlap=0
alterparam q_lead=0
alterparam inull=0
reset
tran 2n 67.5u 0 50n
let idiff = i(vmp) + i(vpp) - i(vmn) - i(vpn)
meas tran low avg idiff from=44.5u to=53u
meas tran high avg idiff from=57u to=65.5u
let null = (low - high) / 4
let null_na = 1e9 * null
echo "no_overlap_null_na = $&null_na"
alterparam inull=$&null
reset
tran 2n 105u 0 50n
wrdata edge_no_overlap.txt i(vmp) i(vmn) i(vpp) i(vpn) v(outp) v(outn)

* Ideal clocks: no dead time, no overlap, exact complements
alterparam dead=0
alterparam dummy_lead=0
alterparam p_break=1.1n
alterparam inull=0
reset
tran 2n 67.5u 0 50n
let idiff = i(vmp) + i(vpp) - i(vmn) - i(vpn)
meas tran low avg idiff from=44.5u to=53u
meas tran high avg idiff from=57u to=65.5u
let null = (low - high) / 4
let null_na = 1e9 * null
echo "ideal_clock_null_na = $&null_na"
alterparam inull=$&null
reset
tran 2n 105u 0 50n
wrdata edge_ideal_clock.txt i(vmp) i(vmn) i(vpp) i(vpn) v(outp) v(outn)

* CH2P held in Q2, clkgen timing otherwise
alterparam dead=31.8n
alterparam overlap=17.4n
alterparam dummy_lead=1.1n
alterparam q_lead=0.5n
alterparam p_break=1.9n
alterparam chop_l=0
alterparam inull=0
reset
tran 2n 67.5u 0 50n
let idiff = i(vmp) + i(vpp) - i(vmn) - i(vpn)
meas tran low avg idiff from=44.5u to=53u
meas tran high avg idiff from=57u to=65.5u
let null = (low - high) / 4
let null_na = 1e9 * null
echo "load_held_null_na = $&null_na"
alterparam inull=$&null
reset
tran 2n 105u 0 50n
wrdata edge_load_held.txt i(vmp) i(vmn) i(vpp) i(vpn) v(outp) v(outn)

* CH1 and CH1F held in P2, clkgen timing otherwise
alterparam chop_l=1
alterparam chop_p=0
alterparam inull=0
reset
tran 2n 67.5u 0 50n
let idiff = i(vmp) + i(vpp) - i(vmn) - i(vpn)
meas tran low avg idiff from=44.5u to=53u
meas tran high avg idiff from=57u to=65.5u
let null = (low - high) / 4
let null_na = 1e9 * null
echo "input_held_null_na = $&null_na"
alterparam inull=$&null
reset
tran 2n 105u 0 50n
wrdata edge_input_held.txt i(vmp) i(vmn) i(vpp) i(vpn) v(outp) v(outn)
rusage all
.endc

.end
