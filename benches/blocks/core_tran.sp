core_tran: closed loop at gain 80 with the choppers running
* =============================================================================
* core_tran.sp : settled output at gain 80, chopped
* =============================================================================

.param half = 12.5u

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
* Clocks at 40 kHz, 20 ns edges, through 1 kohm
* -----------------------------------------------------------------------------

* P1 and P2 are both low for 30 ns around each edge
VP1      CP1     0       pulse({vdd} 0 {half-35n} 20n 20n {half+30n} {2*half})
VP1B     CP1B    0       pulse(0 {vdd} {half-35n} 20n 20n {half+30n} {2*half})
VP2      CP2     0       pulse(0 {vdd} {half+15n} 20n 20n {half-70n} {2*half})
VP2B     CP2B    0       pulse({vdd} 0 {half+15n} 20n 20n {half-70n} {2*half})

* Q1 and Q2 are both high for 20 ns around each edge
VQ1      CQ1     0       pulse({vdd} 0 {half+10n} 20n 20n {half-60n} {2*half})
VQ1B     CQ1B    0       pulse(0 {vdd} {half+10n} 20n 20n {half-60n} {2*half})
VQ2      CQ2     0       pulse(0 {vdd} {half-30n} 20n 20n {half+20n} {2*half})
VQ2B     CQ2B    0       pulse({vdd} 0 {half-30n} 20n 20n {half+20n} {2*half})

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

* +24.3 mV, then -24.3 mV from 0.3 ms
VBP      BP      0       pwl(0 0.61215 0.3m 0.61215 0.301m 0.58785)
VBN      BN      0       pwl(0 0.58785 0.3m 0.58785 0.301m 0.61215)
RSP      BP      INP     5.7k
RSN      BN      INN     5.7k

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

* Gm4 bias current into each fold node
IG4A     AVDD    FA      1u
IG4B     AVDD    FB      1u

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

XGM  AVDD AVSS IN_GM S1 S2 gm12_tail
XGM12 AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B S1 S2 gm12
XFC  AVDD AVSS FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP GPN GNN CPP CPN fcsum
XOUT AVDD AVSS OUTP OUTN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT CPP CPN outab

.control
set num_threads=1
save v(outp) v(outn) v(x) i(vdd)
tran 50n 1.05m 0 50n

* Averages over eight whole chopper periods
let vout = v(outp) - v(outn)
meas tran vpos avg vout from=0.1m to=0.3m
meas tran vneg avg vout from=0.85m to=1.05m
meas tran ripple pp vout from=0.1m to=0.3m
meas tran isupply avg i(vdd) from=0.1m to=0.3m
meas tran istring avg v(x) from=0.1m to=0.3m

let error_pos = 100 * (vpos / (80 * 24.3m) - 1)
let error_neg = 100 * (-vneg / (80 * 24.3m) - 1)
let error_span = 100 * ((vpos - vneg) / (160 * 24.3m) - 1)
let ripple_mv = 1000 * ripple
let error_worst = abs(error_pos)
if abs(error_neg) > error_worst
  let error_worst = abs(error_neg)
end
let idd = 1e6 * (-isupply - istring / 23k - 6u)
echo "vout_pos_v = $&vpos"
echo "vout_neg_v = $&vneg"
echo "gain_err_pos_pct = $&error_pos"
echo "gain_err_neg_pct = $&error_neg"
echo "gain_err_span_pct = $&error_span"
echo "gain_err_worst_pct = $&error_worst"
echo "ripple_pp_mv = $&ripple_mv"
echo "idd_core_ua = $&idd"
.endc

.end
