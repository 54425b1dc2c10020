core_cmfb: common-mode feedback loop gain
* =============================================================================
* core_cmfb.sp : CMFB loop gain, clocks held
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
* Loop break at the common-mode control
* -----------------------------------------------------------------------------

* Series voltage and shunt current injection (Middlebrook)
VZ       Z       CMCO    dc 0 ac 1
VM       Z       CMC     dc 0
IZ       0       Z       dc 0 ac 0

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

XGM  AVDD AVSS IN_GM S1 S2 gm12_tail
XGM12 AVSS INP INN T16P T16N FA FB P1 P1B P2 P2B S1 S2 gm12
XFC  AVDD AVSS FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP GPN GNN CPP CPN fcsum
XOUT AVDD AVSS OUTP OUTN GPP GNP GPN GNN CSP CSN CMCO IP_OUT IN_OUT CPP CPN outab

.control
set num_threads=1

ac dec 20 1m 100meg
let tv = -v(cmco) / v(z)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 1m 100meg
let ti = i(vz) / i(vm)

* With CMC held, the output common mode feeds back positively through the
* Gm2 taps and the output resistance of their tail, so T starts at -180
* degrees and reaches -90 long before crossover. The margin is read against
* -180 as usual, and the single right-half-plane pole is matched by one
* counterclockwise turn around -1.
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc when tdb = 0 fall = 1
meas ac phase find tph when tdb = 0 fall = 1
let pm = 180 + phase
let fc_khz = fc / 1000
let dc_db = tdb[0]
echo "pm_deg = $&pm"
echo "crossover_khz = $&fc_khz"
echo "loop_gain_dc_db = $&dc_db"
.endc

.end
