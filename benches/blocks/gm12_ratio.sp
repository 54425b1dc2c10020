gm12_ratio: Gm1 to Gm2 transconductance ratio of gm12 at the chopper frequency
* =============================================================================
* gm12_ratio.sp : Gm1 to Gm2 transconductance ratio of gm12
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, tails and held clocks
* -----------------------------------------------------------------------------

VDD      AVDD    0       {vdd}
VSS      AVSS    0       0

* Ideal 24 uA tails, so that the ratio is that of the pairs alone
ITS1     AVDD    S1      24u
ITS2     AVDD    S2      24u

* P1 high, through 1 kohm as from the switch drivers
VP1      CP1     0       {vdd}
VP1B     CP1B    0       0
VP2      CP2     0       0
VP2B     CP2B    0       {vdd}
RP1      CP1     P1      1k
RP1B     CP1B    P1B     1k
RP2      CP2     P2      1k
RP2B     CP2B    P2B     1k

* -----------------------------------------------------------------------------
* Bridge, feedback taps and fold nodes
* -----------------------------------------------------------------------------

* Bridge at 0.6 V through its 5.7 kohm arms
VBP      BP      0       dc 0.6 ac 0.5
VBN      BN      0       dc 0.6 ac -0.5
RSP      BP      INP     5.7k
RSN      BN      INN     5.7k

* Gain-80 taps, 14 mV above X, through Ra
VTP      TP      0       dc 0.614 ac 0
VTN      TN      0       dc 0.614 ac 0
RTP      TP      FBP     1k
RTN      TN      FBN     1k

* Fold nodes held at 0.55 V, where the cascode sources keep them
VFA      FA      0       0.55
VFB      FB      0       0.55

XGM      AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B S1 S2 gm12

* The ratio is judged at the 1e-4 level, which the default tolerances of the
* operating point do not resolve (they put S1 and S2 17 uV apart and the ratio
* 0.024% off on the extracted block at tt).
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale

* Gm1 from the bridge, then Gm2 from the taps with the bridge quiet
ac lin 1 40k 40k
let gm1 = i(vfa) - i(vfb)
alter vbp ac = 0
alter vbn ac = 0
alter vtp ac = 0.5
alter vtn ac = -0.5
ac lin 1 40k 40k
let gm2 = i(vfa) - i(vfb)

let gm2_mag = abs(gm2)
if gm2_mag < 1e-6
  echo "error: Gm2 is $&gm2_mag S, the feedback pair does not conduct"
  quit 1
end

* The pairs subtract at the fold nodes, so the ratio is taken with its sign.
let gm1_us = 1e6 * abs(ac1.gm1)
let gm2_us = 1e6 * gm2_mag
let ratio = -real(ac1.gm1 / gm2)
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gm_ratio = $&ratio"
quit 0
.endc

.end
