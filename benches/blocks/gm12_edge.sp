gm12_edge: differential charge that each chopper edge delivers from gm12
* =============================================================================
* gm12_edge.sp : charge per chopper edge at the fold nodes of gm12
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, tails and chopper phases
* -----------------------------------------------------------------------------

VDD      AVDD    0       {vdd}
VSS      AVSS    0       0

ITS1     AVDD    S1      24u
ITS2     AVDD    S2      24u

* One period of 25 us from the middle of P1: P1 falls at 5 us, P2 rises 10 ns
* later and falls at 17.5 us, and P1 rises 10 ns after that. Each dummy phase
* switches with its main phase, as the switch drivers of clkgen do.
VP1      CP1     0       pwl(0 {vdd} 5u {vdd} 5.002u 0 17.51u 0 17.512u {vdd})
VP1B     CP1B    0       pwl(0 0 5u 0 5.002u {vdd} 17.51u {vdd} 17.512u 0)
VP2      CP2     0       pwl(0 0 5.01u 0 5.012u {vdd} 17.5u {vdd} 17.502u 0)
VP2B     CP2B    0       pwl(0 {vdd} 5.01u {vdd} 5.012u 0 17.5u 0 17.502u {vdd})
RP1      CP1     P1      1k
RP1B     CP1B    P1B     1k
RP2      CP2     P2      1k
RP2B     CP2B    P2B     1k

* -----------------------------------------------------------------------------
* Bridge, feedback taps and fold nodes
* -----------------------------------------------------------------------------

VBP      BP      0       0.6
VBN      BN      0       0.6
RSP      BP      INP     5.7k
RSN      BN      INN     5.7k

VTP      TP      0       0.614
VTN      TN      0       0.614
RTP      TP      FBP     1k
RTN      TN      FBN     1k

VFA      FA      0       0.55
VFB      FB      0       0.55

XGM      AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B S1 S2 gm12

.options reltol=1e-6 abstol=1e-14 chgtol=1e-20

.control
set num_threads=1
tran 1n 22.5u 0 2n

* Charge of each edge, less the steady differential current over the same
* window. Every measure name is new, so a failed one leaves it undefined and
* the next line stops the run.
let idiff = i(vfa) - i(vfb)
meas tran steady1 avg idiff from=3u to=4.5u
meas tran steady2 avg idiff from=15.5u to=17u
meas tran charge1 integ idiff from=4.5u to=9.5u
meas tran charge2 integ idiff from=17u to=22u
let edge1_fc = 1e15 * (charge1 - steady1 * 5u)
let edge2_fc = 1e15 * (charge2 - steady2 * 5u)
let worst = abs(edge1_fc)
if abs(edge2_fc) > worst
  let worst = abs(edge2_fc)
end
echo "edge_p1_off_fc = $&edge1_fc"
echo "edge_p2_off_fc = $&edge2_fc"
echo "edge_charge_fc = $&worst"
quit 0
.endc

.end
