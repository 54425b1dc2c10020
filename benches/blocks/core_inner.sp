core_inner: inner loops through both Miller shares, differential and common mode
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

* Injection at both ends of the Miller capacitors. Each side is closed
* through RK and can be opened for AC alone (RK 1T, CK 1 F to ground), so
* that every loop through the NMOS or the PMOS share is broken once with
* the other share in place and once without it.
RKNP     CSP     SNP     1m
RKNN     CSN     SNN     1m
CKNP     SNP     0       1f
CKNN     SNN     0       1f
VMP      ZP      SNP     dc 0
VMN      ZN      SNN     dc 0
IZP      0       ZP      dc 0 ac 0
IZN      0       ZN      dc 0 ac 0
VZP      ZP      CMP     dc 0 ac 0
VZN      ZN      CMN     dc 0 ac 0

RKPP     CPP     SPP     1m
RKPN     CPN     SPN     1m
CKPP     SPP     0       1f
CKPN     SPN     0       1f
VQP      YP      SPP     dc 0
VQN      YN      SPN     dc 0
IYP      0       YP      dc 0 ac 0
IYN      0       YN      dc 0 ac 0
VYP      YP      PMP     dc 0 ac 0
VYN      YN      PMN     dc 0 ac 0

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

XGM  AVDD AVSS IN_GM S1 S2 gm12_tail
XGM12 AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B S1 S2 gm12
XFC  AVDD AVSS FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP GPN GNN CPP CPN fcsum
XOUT AVDD AVSS OUTP OUTN GPP GNP GPN GNN CMP CMN CMCO IP_OUT IN_OUT PMP PMN outab

.control
set num_threads=1

* A return ratio that stays below unity has no phase crossing. Its margin is
* printed as 180 degrees beside its peak, which then gives the gain margin.
set worst = 1000
* Differential mode, broken at the NMOS cascode source
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @iyp[acmag] = 0
alter @iyn[acmag] = 0
alter @vzn[acphase] = 180
alter @izn[acphase] = 180
alter rknp = 1m
alter rknn = 1m
alter cknp = 1f
alter cknn = 1f
alter rkpp = 1m
alter rkpn = 1m
alter ckpp = 1f
alter ckpn = 1f
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @izp[acmag] = 0
alter @izn[acmag] = 0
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
let peak_dm_n = vecmax(tdb)
let fc_dm_n = 0
let pm_dm_n = 180
if peak_dm_n > 0
  let fc_dm_n = -1
  let ph_dm_n = 1000
  meas ac fc_dm_n when tdb = 0 fall = 1
  meas ac ph_dm_n find tph when tdb = 0 fall = 1
  if (fc_dm_n < 0) | (ph_dm_n > 999)
    echo "error: no unity-gain crossing in the differential mode break at the NMOS cascode source"
    quit 1
  end
  let pm_dm_n = 180 + ph_dm_n
end
let mhz_dm_n = fc_dm_n / 1e6
echo "pm_dm_n_deg = $&pm_dm_n"
echo "crossover_dm_n_mhz = $&mhz_dm_n"
echo "peak_dm_n_db = $&peak_dm_n"
let lowest = $worst
let lowest = (lowest + pm_dm_n - abs(lowest - pm_dm_n)) / 2
set worst = "$&lowest"

* PMOS cascode source side of the Miller capacitors opened
alter rkpp = 1T
alter rkpn = 1T
alter ckpp = 1
alter ckpn = 1
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @izp[acmag] = 0
alter @izn[acmag] = 0
ac dec 40 10 1g
let tv = -(v(cmp) - v(cmn)) / (v(zp) - v(zn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 40 10 1g
let ti = (i(vzp) - i(vzn)) / (i(vmp) - i(vmn))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let peak_dm_n_only = vecmax(tdb)
let fc_dm_n_only = 0
let pm_dm_n_only = 180
if peak_dm_n_only > 0
  let fc_dm_n_only = -1
  let ph_dm_n_only = 1000
  meas ac fc_dm_n_only when tdb = 0 fall = 1
  meas ac ph_dm_n_only find tph when tdb = 0 fall = 1
  if (fc_dm_n_only < 0) | (ph_dm_n_only > 999)
    echo "error: no unity-gain crossing in the differential mode break at the NMOS cascode source with the PMOS cascode source side opened"
    quit 1
  end
  let pm_dm_n_only = 180 + ph_dm_n_only
end
let mhz_dm_n_only = fc_dm_n_only / 1e6
echo "pm_dm_n_only_deg = $&pm_dm_n_only"
echo "crossover_dm_n_only_mhz = $&mhz_dm_n_only"
echo "peak_dm_n_only_db = $&peak_dm_n_only"
let lowest = $worst
let lowest = (lowest + pm_dm_n_only - abs(lowest - pm_dm_n_only)) / 2
set worst = "$&lowest"

* Differential mode, broken at the PMOS cascode source
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vyn[acphase] = 180
alter @iyn[acphase] = 180
alter rkpp = 1m
alter rkpn = 1m
alter ckpp = 1f
alter ckpn = 1f
alter rknp = 1m
alter rknn = 1m
alter cknp = 1f
alter cknn = 1f
alter @vyp[acmag] = 1
alter @vyn[acmag] = 1
alter @iyp[acmag] = 0
alter @iyn[acmag] = 0
ac dec 40 10 1g
let tv = -(v(pmp) - v(pmn)) / (v(yp) - v(yn))
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @iyp[acmag] = 1
alter @iyn[acmag] = 1
ac dec 40 10 1g
let ti = (i(vyp) - i(vyn)) / (i(vqp) - i(vqn))
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let peak_dm_p = vecmax(tdb)
let fc_dm_p = 0
let pm_dm_p = 180
if peak_dm_p > 0
  let fc_dm_p = -1
  let ph_dm_p = 1000
  meas ac fc_dm_p when tdb = 0 fall = 1
  meas ac ph_dm_p find tph when tdb = 0 fall = 1
  if (fc_dm_p < 0) | (ph_dm_p > 999)
    echo "error: no unity-gain crossing in the differential mode break at the PMOS cascode source"
    quit 1
  end
  let pm_dm_p = 180 + ph_dm_p
end
let mhz_dm_p = fc_dm_p / 1e6
echo "pm_dm_p_deg = $&pm_dm_p"
echo "crossover_dm_p_mhz = $&mhz_dm_p"
echo "peak_dm_p_db = $&peak_dm_p"
let lowest = $worst
let lowest = (lowest + pm_dm_p - abs(lowest - pm_dm_p)) / 2
set worst = "$&lowest"

* NMOS cascode source side of the Miller capacitors opened
alter rknp = 1T
alter rknn = 1T
alter cknp = 1
alter cknn = 1
alter @vyp[acmag] = 1
alter @vyn[acmag] = 1
alter @iyp[acmag] = 0
alter @iyn[acmag] = 0
ac dec 40 10 1g
let tv = -(v(pmp) - v(pmn)) / (v(yp) - v(yn))
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @iyp[acmag] = 1
alter @iyn[acmag] = 1
ac dec 40 10 1g
let ti = (i(vyp) - i(vyn)) / (i(vqp) - i(vqn))
let t = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let peak_dm_p_only = vecmax(tdb)
let fc_dm_p_only = 0
let pm_dm_p_only = 180
if peak_dm_p_only > 0
  let fc_dm_p_only = -1
  let ph_dm_p_only = 1000
  meas ac fc_dm_p_only when tdb = 0 fall = 1
  meas ac ph_dm_p_only find tph when tdb = 0 fall = 1
  if (fc_dm_p_only < 0) | (ph_dm_p_only > 999)
    echo "error: no unity-gain crossing in the differential mode break at the PMOS cascode source with the NMOS cascode source side opened"
    quit 1
  end
  let pm_dm_p_only = 180 + ph_dm_p_only
end
let mhz_dm_p_only = fc_dm_p_only / 1e6
echo "pm_dm_p_only_deg = $&pm_dm_p_only"
echo "crossover_dm_p_only_mhz = $&mhz_dm_p_only"
echo "peak_dm_p_only_db = $&peak_dm_p_only"
let lowest = $worst
let lowest = (lowest + pm_dm_p_only - abs(lowest - pm_dm_p_only)) / 2
set worst = "$&lowest"

echo "pm_dm_deg = $worst"

set worst = 1000
* Common mode, broken at the NMOS cascode source
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @iyp[acmag] = 0
alter @iyn[acmag] = 0
alter @vzn[acphase] = 0
alter @izn[acphase] = 0
alter rknp = 1m
alter rknn = 1m
alter cknp = 1f
alter cknn = 1f
alter rkpp = 1m
alter rkpn = 1m
alter ckpp = 1f
alter ckpn = 1f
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
let t = (ac9.tv * ti - 1) / (ac9.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let peak_cm_n = vecmax(tdb)
let fc_cm_n = 0
let pm_cm_n = 180
if peak_cm_n > 0
  let fc_cm_n = -1
  let ph_cm_n = 1000
  meas ac fc_cm_n when tdb = 0 fall = 1
  meas ac ph_cm_n find tph when tdb = 0 fall = 1
  if (fc_cm_n < 0) | (ph_cm_n > 999)
    echo "error: no unity-gain crossing in the common mode break at the NMOS cascode source"
    quit 1
  end
  let pm_cm_n = 180 + ph_cm_n
end
let mhz_cm_n = fc_cm_n / 1e6
echo "pm_cm_n_deg = $&pm_cm_n"
echo "crossover_cm_n_mhz = $&mhz_cm_n"
echo "peak_cm_n_db = $&peak_cm_n"
let lowest = $worst
let lowest = (lowest + pm_cm_n - abs(lowest - pm_cm_n)) / 2
set worst = "$&lowest"

* PMOS cascode source side of the Miller capacitors opened
alter rkpp = 1T
alter rkpn = 1T
alter ckpp = 1
alter ckpn = 1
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
let t = (ac11.tv * ti - 1) / (ac11.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let peak_cm_n_only = vecmax(tdb)
let fc_cm_n_only = 0
let pm_cm_n_only = 180
if peak_cm_n_only > 0
  let fc_cm_n_only = -1
  let ph_cm_n_only = 1000
  meas ac fc_cm_n_only when tdb = 0 fall = 1
  meas ac ph_cm_n_only find tph when tdb = 0 fall = 1
  if (fc_cm_n_only < 0) | (ph_cm_n_only > 999)
    echo "error: no unity-gain crossing in the common mode break at the NMOS cascode source with the PMOS cascode source side opened"
    quit 1
  end
  let pm_cm_n_only = 180 + ph_cm_n_only
end
let mhz_cm_n_only = fc_cm_n_only / 1e6
echo "pm_cm_n_only_deg = $&pm_cm_n_only"
echo "crossover_cm_n_only_mhz = $&mhz_cm_n_only"
echo "peak_cm_n_only_db = $&peak_cm_n_only"
let lowest = $worst
let lowest = (lowest + pm_cm_n_only - abs(lowest - pm_cm_n_only)) / 2
set worst = "$&lowest"

* Common mode, broken at the PMOS cascode source
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vyn[acphase] = 0
alter @iyn[acphase] = 0
alter rkpp = 1m
alter rkpn = 1m
alter ckpp = 1f
alter ckpn = 1f
alter rknp = 1m
alter rknn = 1m
alter cknp = 1f
alter cknn = 1f
alter @vyp[acmag] = 1
alter @vyn[acmag] = 1
alter @iyp[acmag] = 0
alter @iyn[acmag] = 0
ac dec 40 10 1g
let tv = -(v(pmp) + v(pmn)) / (v(yp) + v(yn))
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @iyp[acmag] = 1
alter @iyn[acmag] = 1
ac dec 40 10 1g
let ti = (i(vyp) + i(vyn)) / (i(vqp) + i(vqn))
let t = (ac13.tv * ti - 1) / (ac13.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let peak_cm_p = vecmax(tdb)
let fc_cm_p = 0
let pm_cm_p = 180
if peak_cm_p > 0
  let fc_cm_p = -1
  let ph_cm_p = 1000
  meas ac fc_cm_p when tdb = 0 fall = 1
  meas ac ph_cm_p find tph when tdb = 0 fall = 1
  if (fc_cm_p < 0) | (ph_cm_p > 999)
    echo "error: no unity-gain crossing in the common mode break at the PMOS cascode source"
    quit 1
  end
  let pm_cm_p = 180 + ph_cm_p
end
let mhz_cm_p = fc_cm_p / 1e6
echo "pm_cm_p_deg = $&pm_cm_p"
echo "crossover_cm_p_mhz = $&mhz_cm_p"
echo "peak_cm_p_db = $&peak_cm_p"
let lowest = $worst
let lowest = (lowest + pm_cm_p - abs(lowest - pm_cm_p)) / 2
set worst = "$&lowest"

* NMOS cascode source side of the Miller capacitors opened
alter rknp = 1T
alter rknn = 1T
alter cknp = 1
alter cknn = 1
alter @vyp[acmag] = 1
alter @vyn[acmag] = 1
alter @iyp[acmag] = 0
alter @iyn[acmag] = 0
ac dec 40 10 1g
let tv = -(v(pmp) + v(pmn)) / (v(yp) + v(yn))
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @iyp[acmag] = 1
alter @iyn[acmag] = 1
ac dec 40 10 1g
let ti = (i(vyp) + i(vyn)) / (i(vqp) + i(vqn))
let t = (ac15.tv * ti - 1) / (ac15.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let peak_cm_p_only = vecmax(tdb)
let fc_cm_p_only = 0
let pm_cm_p_only = 180
if peak_cm_p_only > 0
  let fc_cm_p_only = -1
  let ph_cm_p_only = 1000
  meas ac fc_cm_p_only when tdb = 0 fall = 1
  meas ac ph_cm_p_only find tph when tdb = 0 fall = 1
  if (fc_cm_p_only < 0) | (ph_cm_p_only > 999)
    echo "error: no unity-gain crossing in the common mode break at the PMOS cascode source with the NMOS cascode source side opened"
    quit 1
  end
  let pm_cm_p_only = 180 + ph_cm_p_only
end
let mhz_cm_p_only = fc_cm_p_only / 1e6
echo "pm_cm_p_only_deg = $&pm_cm_p_only"
echo "crossover_cm_p_only_mhz = $&mhz_cm_p_only"
echo "peak_cm_p_only_db = $&peak_cm_p_only"
let lowest = $worst
let lowest = (lowest + pm_cm_p_only - abs(lowest - pm_cm_p_only)) / 2
set worst = "$&lowest"

echo "pm_cm_deg = $worst"
.endc

.end
