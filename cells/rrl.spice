* =============================================================================
* rrl.spice : ripple reduction loop, sense to fold-node correction
* =============================================================================

.subckt rrl AVDD AVSS OUTP OUTN FA FB P1 P1B P2 P2B EN ENB IP_RRL IN_RRL HOLD
+ HOLDB

* -----------------------------------------------------------------------------
* Bias references
* -----------------------------------------------------------------------------

* IN_RRL diode, 2 uA, gm/ID 7 at L 8, 0.17 uA/um
XMREFP IN_RRL    IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=12   L=8   ad=3.48 as=3.48 pd=24.58  ps=24.58

* IP_RRL diode, 2 uA, gm/ID 6 at L 4, 1 uA/um
* Its VGS (1.08 V) is the common-mode target of both Gm3 loops and the gate
* of the CB1 load cascodes.
XMREFN IP_RRL    IP_RRL    AVSS      AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4   ad=0.58 as=0.58 pd=4.58   ps=4.58

* CB1 gate, 1 uA into a strong-inversion diode, gm/ID 2 at L 12
* The diode sits 0.4 V above the CB1 VGS, which puts the sense nodes there.
XMBCB  cb1_gate  IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=6    L=8   ad=1.74 as=1.74 pd=13.16  ps=13.16
XMDCB  cb1_gate  cb1_gate  AVSS      AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=12  ad=0.12 as=0.12 pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Sense capacitors and cascode buffer CB1
* -----------------------------------------------------------------------------

* Cs, 8 pF per side
XCSP OUTP      sense_p   sky130_fd_pr__cap_mim_m3_1 W=63.1  L=63.1
XCSN OUTN      sense_n   sky130_fd_pr__cap_mim_m3_1 W=63.1  L=63.1

* CB1 common gate, 1 uA, gm/ID 6.5 at L 8, 0.5 uA/um, gm/gds 240
* The Gm3 offset that CH3 switches onto the drain reaches Cs attenuated only
* by this gain, which adds about Cs/300 (27 fF) to the buffer node.
XMCBP  buffer_p  cb1_gate  sense_p   AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=2    L=8   ad=0.58 as=0.58 pd=4.58   ps=4.58
XMCBN  buffer_n  cb1_gate  sense_n   AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=2    L=8   ad=0.58 as=0.58 pd=4.58   ps=4.58

* CB1 sinks, 1 uA each, all of it from the input common-mode loop, gm/ID 9
* at L 20. The whole sink is trimmed so that the loop can slew the 80 pF of
* summing-node common mode at 25 mV/us after Cint has dragged it at power-up.
* Each sink is 120 um2, because its mismatch against its load reaches the
* fold nodes through CH3, Gm3 and Gm4 as an offset.
XMSTP  sense_p   sink_gate AVSS      AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=6    L=20  ad=1.74 as=1.74 pd=13.16  ps=13.16
XMSTN  sense_n   sink_gate AVSS      AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=6    L=20  ad=1.74 as=1.74 pd=13.16  ps=13.16

* CB1 loads, 1 uA mirror units at gm/ID 7, cascodes at gm/ID 11 and L 4
* A conductance at a buffer node leaks the Gm3 offset into the integrator
* (0.5 pA per nS and mV). The cascode gate is IP_RRL, one VGS below the buffer
* nodes, so the cascode VSD stays near 1.4 V. At 1.8 V its impact-ionization
* current alone gave 24 nS.
XMLDP  load_p    IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=6    L=8   ad=1.74 as=1.74 pd=13.16  ps=13.16
XMLDN  load_n    IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=6    L=8   ad=1.74 as=1.74 pd=13.16  ps=13.16
XMLCP  buffer_p  IP_RRL    load_p    AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
XMLCN  buffer_n  IP_RRL    load_n    AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4   ad=2.32 as=2.32 pd=16.58  ps=16.58

* estimated wire load
Cw_buffer_p buffer_p AVSS 4f
Cw_buffer_n buffer_n AVSS 4f

* -----------------------------------------------------------------------------
* Demodulator CH3
* -----------------------------------------------------------------------------

* Switches on the non-overlapping phases
XMC3A  path_p    P1        summing_p AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26   ps=2.26
XMC3B  path_n    P1        summing_n AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26   ps=2.26
XMC3C  path_p    P2        summing_n AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26   ps=2.26
XMC3D  path_n    P2        summing_p AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26   ps=2.26

* Half-width dummies on the complement phases
* Every path and summing node carries one P1B and one P2B dummy, so both
* sides of each switch see the same compensation.
XMD3A  path_p    P1B       path_p    AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMD3B  path_n    P1B       path_n    AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMD3C  path_p    P2B       path_p    AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMD3D  path_n    P2B       path_n    AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMD3E  summing_p P1B       summing_p AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMD3F  summing_n P1B       summing_n AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMD3G  summing_n P2B       summing_n AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMD3H  summing_p P2B       summing_p AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Range hold
* -----------------------------------------------------------------------------

* While HOLD is high after a RANGE edge, the series gates leave the summing
* nodes floating, so Cint keeps its charge, and the short takes the
* differential current that the output step drives through Cs and CB1.
* The gates are of minimum width because every femtofarad on the CH3 path
* nodes draws about 0.08 pA per mV of Gm3 offset from the integrator.
XMHSP  buffer_p  HOLDB     path_p    AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMHSQ  buffer_p  HOLD      path_p    AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMHSN  buffer_n  HOLDB     path_n    AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMHSM  buffer_n  HOLD      path_n    AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMHBN  buffer_p  HOLD      buffer_n  AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42
XMHBP  buffer_p  HOLDB     buffer_n  AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Gm3 integrator
* -----------------------------------------------------------------------------

* Tail, 2 uA
XMT3   tail3     IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=12   L=8   ad=3.48 as=3.48 pd=24.58  ps=24.58

* Input pair in its own well, 1600 um2 for 0.3 mV, gm/ID 15 at L 16, 0.01 uA/um
* The offset of Gm3 reaches the integrator through the switched CH3 path
* nodes at about 3.5 pA per mV, so both pair and loads are sized for area.
XM3P   control_n summing_p tail3     tail3    sky130_fd_pr__pfet_g5v0d10v5 W=100  L=16  ad=29   as=29   pd=200.58 ps=200.58
XM3N   control_p summing_n tail3     tail3    sky130_fd_pr__pfet_g5v0d10v5 W=100  L=16  ad=29   as=29   pd=200.58 ps=200.58

* Loads, two W 8 L 20 units in series per side, gm/ID 6, 0.15 mV referred
* to the input
XML3P  control_n load_gate load_mid_n AVSS    sky130_fd_pr__nfet_g5v0d10v5 W=8    L=20  ad=2.32 as=2.32 pd=16.58  ps=16.58
XML3Q  load_mid_n load_gate AVSS     AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=8    L=20  ad=2.32 as=2.32 pd=16.58  ps=16.58
XML3N  control_p load_gate load_mid_p AVSS    sky130_fd_pr__nfet_g5v0d10v5 W=8    L=20  ad=2.32 as=2.32 pd=16.58  ps=16.58
XML3M  load_mid_p load_gate AVSS     AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=8    L=20  ad=2.32 as=2.32 pd=16.58  ps=16.58

* Cint, 40 pF per side
XCIP control_p summing_n sky130_fd_pr__cap_mim_m3_1 W=141.3 L=141.3
XCIN control_n summing_p sky130_fd_pr__cap_mim_m3_1 W=141.3 L=141.3

* -----------------------------------------------------------------------------
* Gm3 output common mode
* -----------------------------------------------------------------------------

* Sense pair against IP_RRL, 1 uA tail, gm/ID 6 at L 8
* The pair is kept in strong inversion to hold this loop's crossover below the
* pole of the larger Gm3 loads (near 250 kHz).
XMTO   tail_out  IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=6    L=8   ad=1.74 as=1.74 pd=13.16  ps=13.16
XMOP   AVSS      control_p tail_out  tail_out sky130_fd_pr__pfet_g5v0d10v5 W=1    L=8   ad=0.29 as=0.29 pd=2.58   ps=2.58
XMON   AVSS      control_n tail_out  tail_out sky130_fd_pr__pfet_g5v0d10v5 W=1    L=8   ad=0.29 as=0.29 pd=2.58   ps=2.58
XMOR   load_gate IP_RRL    tail_out  tail_out sky130_fd_pr__pfet_g5v0d10v5 W=2    L=8   ad=0.58 as=0.58 pd=4.58   ps=4.58

* Load diode, 0.5 uA, half a load, two units in series as in the loads
* The diode and load gates make a pole near 250 kHz. The control nodes carry
* 8 pF each to keep the crossover of this loop well below it.
XMOD   load_gate load_gate diode_mid AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=4    L=20  ad=1.16 as=1.16 pd=8.58   ps=8.58
XMOE   diode_mid load_gate AVSS      AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=4    L=20  ad=1.16 as=1.16 pd=8.58   ps=8.58
XCOP control_p AVSS      sky130_fd_pr__cap_mim_m3_1 W=63.1  L=63.1
XCON control_n AVSS      sky130_fd_pr__cap_mim_m3_1 W=63.1  L=63.1

* -----------------------------------------------------------------------------
* Gm3 input common mode
* -----------------------------------------------------------------------------

* The summing nodes have no DC path of their own, so their common mode is
* held by trimming the CB1 sinks against the CB1 loads.
* Tail, 2 uA, pair in strong inversion, gm/ID 4 at L 8
* The tail sets the slew current. The pair's low gm/ID keeps the loop slow
* enough against the pole of the sink gates, and the tail still has about
* 0.3 V of VSD at ss_cold.
XMTI   tail_in   IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=12   L=8   ad=3.48 as=3.48 pd=24.58  ps=24.58
XMIP   AVSS      summing_p tail_in   tail_in  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=8   ad=0.29 as=0.29 pd=2.58   ps=2.58
XMIN   AVSS      summing_n tail_in   tail_in  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=8   ad=0.29 as=0.29 pd=2.58   ps=2.58
XMIR   sink_gate IP_RRL    tail_in   tail_in  sky130_fd_pr__pfet_g5v0d10v5 W=2    L=8   ad=0.58 as=0.58 pd=4.58   ps=4.58

* Trim diode, 1 uA, one sink
XMID   sink_gate sink_gate AVSS      AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=6    L=20  ad=1.74 as=1.74 pd=13.16  ps=13.16

* -----------------------------------------------------------------------------
* Gm4 into the fold nodes
* -----------------------------------------------------------------------------

* Gm4 reads the voltage across Cint, control minus summing node, so that the
* step that finite gm3 puts on both plates at every CH3 edge cancels. Alone on
* the control nodes it came out in phase with CH2 and was demodulated into an
* input offset of gm4 times the step over Gm1 (130 uV on one tt sample).
* Two pairs, one on each plate, with equal tails and sizes for equal gm.

* Tails, 2 uA each, for 16 uS a pair, so that the RRL settles from a
* full-scale step before a range hold
XMT4   tail4     IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=12   L=8   ad=3.48 as=3.48 pd=24.58  ps=24.58
XMT4S  tail4s    IN_RRL    AVDD      AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=12   L=8   ad=3.48 as=3.48 pd=24.58  ps=24.58

* Sinks, 1 uA at each fold node, gm/ID 5 at L 16. They take back the second
* tail, so the fold nodes still receive 1 uA each from Gm4.
XMS4A  FA        IP_RRL    AVSS      AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=4    L=16  ad=1.16 as=1.16 pd=8.58   ps=8.58
XMS4B  FB        IP_RRL    AVSS      AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=4    L=16  ad=1.16 as=1.16 pd=8.58   ps=8.58

* Control pair, gm/ID 16 at L 4, 0.03 uA/um, 16 uS per side at tt
XM4P   FB        control_p tail4     tail4    sky130_fd_pr__pfet_g5v0d10v5 W=32   L=4   ad=9.28 as=9.28 pd=64.58  ps=64.58
XM4N   FA        control_n tail4     tail4    sky130_fd_pr__pfet_g5v0d10v5 W=32   L=4   ad=9.28 as=9.28 pd=64.58  ps=64.58

* Summing pair, the same devices. The differential voltage across Cint is
* (control_p - control_n) + (summing_p - summing_n), so summing_p drives FB
* as control_p does.
XM4SP  FB        summing_p tail4s    tail4s   sky130_fd_pr__pfet_g5v0d10v5 W=32   L=4   ad=9.28 as=9.28 pd=64.58  ps=64.58
XM4SN  FA        summing_n tail4s    tail4s   sky130_fd_pr__pfet_g5v0d10v5 W=32   L=4   ad=9.28 as=9.28 pd=64.58  ps=64.58

* well of the summing pair, as CWT4
CWT4S  tail4s    AVSS      40f

* -----------------------------------------------------------------------------
* Reset while the loop is off
* -----------------------------------------------------------------------------

* EN low ties the summing nodes together and the Gm4 inputs together. This
* clears the differential charge of Cint but keeps its common-mode charge,
* because a plate-to-plate short would join the nodes of the two
* common-mode loops.
XMRSN  summing_p ENB       summing_n AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=2    L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMRSP  summing_p EN        summing_n AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=2    L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMRCN  control_p ENB       control_n AVSS     sky130_fd_pr__nfet_g5v0d10v5 W=2    L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMRCP  control_p EN        control_n AVDD     sky130_fd_pr__pfet_g5v0d10v5 W=2    L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58

* -----------------------------------------------------------------------------
* Wells and MIM bottom plates
* -----------------------------------------------------------------------------

* Source-tied n-wells at about 1.6 times the gate area and 0.1 fF/um2, the
* figure that the extraction of the drawn gm12 wells gave
CWT3     tail3     AVSS  510f
CWT4     tail4     AVSS  40f

* Metal3 plates over field at 12.4 aF/um2 and 41 aF/um of edge, on the
* second terminal of Cs and Cint. Those of XCOP and XCON lie on AVSS.
CBSNP    sense_p   AVSS  60f
CBSNN    sense_n   AVSS  60f
CBSMN    summing_n AVSS  271f
CBSMP    summing_p AVSS  271f

.ends rrl
