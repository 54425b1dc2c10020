core_inner: inner loops through Cm, differential and common mode
* =============================================================================
* core_inner.sp : inner Miller loops with the main loop opened
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, bias and clocks
* -----------------------------------------------------------------------------

VDD      AVDD    0       {vdd}
VSS      AVSS    0       0

IBGM     IN_GM   AVSS    2u
IBFN     IN_FCS  AVSS    2u
IBFP     AVDD    IP_FCS  2u
IBON     IN_OUT  AVSS    2u
IBOP     AVDD    IP_OUT  2u

* Clocks held with P1 and Q1 high, through 1 kohm
VP1      CP1     0       {vdd}
VP1B     CP1B    0       0
VP2      CP2     0       0
VP2B     CP2B    0       {vdd}
VQ1      CQ1     0       {vdd}
VQ1B     CQ1B    0       0
VQ2      CQ2     0       0
VQ2B     CQ2B    0       {vdd}
RP1      CP1     P1      1k
RP1B     CP1B    P1B     1k
RP2      CP2     P2      1k
RP2B     CP2B    P2B     1k
RQ1      CQ1     Q1      1k
RQ1B     CQ1B    Q1B     1k
RQ2      CQ2     Q2      1k
RQ2B     CQ2B    Q2B     1k

* -----------------------------------------------------------------------------
* Bridge, feedback string and loads
* -----------------------------------------------------------------------------

VBP      BP      0       0.6
VBN      BN      0       0.6
RSP      BP      INP     5.7k
RSN      BN      INN     5.7k

RCP      OUTP    T16P    75k
RBP      T16P    T80P    4k
RAP      T80P    X       1k
RCN      OUTN    T16N    75k
RBN      T16N    T80N    4k
RAN      T80N    X       1k
RG       X       AVSS    23k

* 20 pF load and 8 pF of ripple-loop sense capacitor per output
CLP      OUTP    AVSS    28p
CLN      OUTN    AVSS    28p

* Gm4 bias current into each fold node
IG4A     AVDD    FA      1u
IG4B     AVDD    FB      1u

* -----------------------------------------------------------------------------
* Loop breaks
* -----------------------------------------------------------------------------

* Main loop and CMFB are opened for AC only, so the operating point holds
LFP      T16P    FBP     1G
LFN      T16N    FBN     1G
CFP      FBP     AVSS    1
CFN      FBN     AVSS    1
LCM      CMCO    CMC     1G
CCM      CMC     AVSS    1

* Injection between Cm and the cascode source, which every inner loop passes
VZP      ZP      CMP     dc 0 ac 1
VMP      ZP      CSP     dc 0
IZP      0       ZP      dc 0 ac 0
VZN      ZN      CMN     dc 0 ac 1
VMN      ZN      CSN     dc 0
IZN      0       ZN      dc 0 ac 0

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

XGM  AVDD AVSS IN_GM S1 S2 gm12_tail
XGM12 AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B S1 S2 gm12
XFC  AVDD AVSS FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP GPN GNN fcsum
XOUT AVDD AVSS OUTP OUTN GPP GNP GPN GNN CMP CMN CMCO IP_OUT IN_OUT outab

.control
set num_threads=1

* Differential mode
alter @vzn[acphase] = 180
alter @izn[acphase] = 180
ac dec 40 10 1g
let tv = -(v(cmp) - v(cmn)) / (v(zp) - v(zn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 40 10 1g
let ti = (i(vzp) - i(vzn)) / (i(vmp) - i(vmn))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_dm when tdb = 0 fall = 1
meas ac phase_dm find tph when tdb = 0 fall = 1
let pm = 180 + phase_dm
let fc_mhz = fc_dm / 1e6
echo "pm_dm_deg = $&pm"
echo "crossover_dm_mhz = $&fc_mhz"

* Common mode, with its own measure names so that a failed measure cannot
* leave the differential figure in place
alter @vzn[acphase] = 0
alter @izn[acphase] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @izp[acmag] = 0
alter @izn[acmag] = 0
ac dec 40 10 1g
let tv = -(v(cmp) + v(cmn)) / (v(zp) + v(zn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 40 10 1g
let ti = (i(vzp) + i(vzn)) / (i(vmp) + i(vmn))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_cm when tdb = 0 fall = 1
meas ac phase_cm find tph when tdb = 0 fall = 1
let pm = 180 + phase_cm
let fc_mhz = fc_cm / 1e6
echo "pm_cm_deg = $&pm"
echo "crossover_cm_mhz = $&fc_mhz"
.endc

.end
