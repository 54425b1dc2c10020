core_loop: differential loop gain of the main loop at gain 16
* =============================================================================
* core_loop.sp : main loop gain at gain 16, clocks held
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
* Loop break at the gain-16 taps
* -----------------------------------------------------------------------------

* Series voltage and shunt current injection (Middlebrook), the N side in
* opposite sense so that both runs are differential
VZP      ZP      T16P    dc 0 ac 1
VMP      ZP      FBP     dc 0
IZP      0       ZP      dc 0 ac 0
VZN      T16N    ZN      dc 0 ac 1
VMN      FBN     ZN      dc 0
IZN      ZN      0       dc 0 ac 0

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

XGM  AVDD AVSS IN_GM S1 S2 gm12_tail
XGM12 AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B S1 S2 gm12
XFC  AVDD AVSS FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP GPN GNN CPP CPN fcsum
XOUT AVDD AVSS OUTP OUTN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT CPP CPN outab

.control
set num_threads=1

* Voltage injection
ac dec 20 1m 100meg
let tv = -(v(t16p) - v(t16n)) / (v(zp) - v(zn))

* Current injection
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 20 1m 100meg
let ti = (i(vzp) + i(vzn)) / (i(vmp) + i(vmn))

* Loop gain
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc when tdb = 0 fall = 1
meas ac phase find tph when tdb = 0 fall = 1
let pm = 180 + phase
let fc_khz = fc / 1000
let dc_db = tdb[0]
let open_db = dc_db + 20 * log10(16)
echo "pm_deg = $&pm"
echo "crossover_khz = $&fc_khz"
echo "loop_gain_dc_db = $&dc_db"
echo "open_loop_gain_db = $&open_db"
.endc

.end
