* =============================================================================
* fcsum.spice : folded-cascode summing stage with class-AB mesh
* =============================================================================

.subckt fcsum AVDD AVSS FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP
+ GPN GNN CPP CPN

* -----------------------------------------------------------------------------
* Bias inputs and copies
* -----------------------------------------------------------------------------

* Pin diodes and 2 uA copies, gm/ID 6 (PMOS, L 4) and 8 (NMOS, L 4)
XMINP    IN_FCS  IN_FCS  AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=4.2   L=4    ad=1.218  as=1.218  pd=8.98    ps=8.98
XMIPN    IP_FCS  IP_FCS  AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=3     L=4    ad=0.87   as=0.87   pd=6.58    ps=6.58
XMPC1    VSK     IN_FCS  AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=4.2   L=4    ad=1.218  as=1.218  pd=8.98    ps=8.98
XMPC2    VCN     IN_FCS  AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=4.2   L=4    ad=1.218  as=1.218  pd=8.98    ps=8.98
XMPC3    VBN     IN_FCS  AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=4.2   L=4    ad=1.218  as=1.218  pd=8.98    ps=8.98
XMNC1    VCP     IP_FCS  AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=3     L=4    ad=0.87   as=0.87   pd=6.58    ps=6.58
XMNC2    VBP     IP_FCS  AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=3     L=4    ad=0.87   as=0.87   pd=6.58    ps=6.58

* -----------------------------------------------------------------------------
* Fold sinks
* -----------------------------------------------------------------------------

* Reference at the sink density with 14.4 times the degeneration
XMSR     VSK     VSK     RSR     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=4    ad=2.9    as=2.9    pd=20.58   ps=20.58
XRSR     RSR     AVSS    AVSS    sky130_fd_pr__res_high_po w=0.69 l=365.22

* 4 units per sink, 28.8 uA, gm/ID 13 at L 4 (0.2 uA/um), W.L 576 um2.
* 12k drops 0.35 V and sets the noise of the sink.
XMSA1    FA      VSK     RSA     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=36    L=4    ad=10.44  as=10.44  pd=72.58   ps=72.58
XMSA2    FA      VSK     RSA     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=36    L=4    ad=10.44  as=10.44  pd=72.58   ps=72.58
XMSA3    FA      VSK     RSA     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=36    L=4    ad=10.44  as=10.44  pd=72.58   ps=72.58
XMSA4    FA      VSK     RSA     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=36    L=4    ad=10.44  as=10.44  pd=72.58   ps=72.58
XRSA     RSA     AVSS    AVSS    sky130_fd_pr__res_high_po w=0.69 l=24.33
XMSB1    FB      VSK     RSB     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=36    L=4    ad=10.44  as=10.44  pd=72.58   ps=72.58
XMSB2    FB      VSK     RSB     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=36    L=4    ad=10.44  as=10.44  pd=72.58   ps=72.58
XMSB3    FB      VSK     RSB     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=36    L=4    ad=10.44  as=10.44  pd=72.58   ps=72.58
XMSB4    FB      VSK     RSB     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=36    L=4    ad=10.44  as=10.44  pd=72.58   ps=72.58
XRSB     RSB     AVSS    AVSS    sky130_fd_pr__res_high_po w=0.69 l=24.33

* -----------------------------------------------------------------------------
* CH2N demodulator
* -----------------------------------------------------------------------------

* Small switches, because their edge charge sets the residual offset. L 1
* doubles the on-resistance, which halves the current between the cascode
* sources through the Q1/Q2 overlap.
XSNA     CSP     Q1      FA      AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=2     L=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XSNB     CSN     Q1      FB      AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=2     L=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XSNC     CSN     Q2      FA      AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=2     L=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XSND     CSP     Q2      FB      AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=2     L=1    ad=0.58   as=0.58   pd=4.58    ps=4.58

* -----------------------------------------------------------------------------
* NMOS cascodes
* -----------------------------------------------------------------------------

* 4 uA, gm/ID 18 at L 4 (0.03 uA/um), W.L 528 um2. Their VGS mismatch is
* the voltage that every edge moves the fold nodes by and that the Q1/Q2
* overlap shorts (0.5 mV sigma between the two). The width keeps VDSAT low,
* because at ff_hot the output NMOS gate falls to about 0.84 V while the
* fold nodes rise with the PTAT bias.
XMCNP    GNP     VCN     CSP     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=132   L=4    ad=38.28  as=38.28  pd=264.6   ps=264.6
XMCNN    GNN     VCN     CSN     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=132   L=4    ad=38.28  as=38.28  pd=264.6   ps=264.6

* Gate: half-size replica over 268k. The fold nodes sit near 0.53 V at tt
* and 0.68 V at ff_hot, which splits the ff_hot headroom between the sinks
* and these cascodes.
XMCNR    VCN     VCN     RCN     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=66    L=4    ad=19.14  as=19.14  pd=132.6   ps=132.6
XRCN     RCN     AVSS    AVSS    sky130_fd_pr__res_high_po w=0.35 l=268

* -----------------------------------------------------------------------------
* PMOS loads and CH2P
* -----------------------------------------------------------------------------

* 2 units per load, 4 uA, gm/ID 6 at L 16 (0.11 uA/um), W.L 576 um2.
* CH2P hands each load to the other output branch at every edge, so their
* current mismatch steps the NMOS cascode VGS, and with it the output, by
* the mismatch over the cascode gm. The area holds that step to about 0.3 mV
* sigma. The gate is the common-mode control from the CMFB amplifier.
XMLA1    LA      CMC     AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=18    L=16   ad=5.22   as=5.22   pd=36.58   ps=36.58
XMLA2    LA      CMC     AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=18    L=16   ad=5.22   as=5.22   pd=36.58   ps=36.58
XMLB1    LB      CMC     AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=18    L=16   ad=5.22   as=5.22   pd=36.58   ps=36.58
XMLB2    LB      CMC     AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=18    L=16   ad=5.22   as=5.22   pd=36.58   ps=36.58

XSPA     CPP     Q1B     LA      AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=2     L=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XSPB     CPN     Q1B     LB      AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=2     L=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XSPC     CPN     Q2B     LA      AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=2     L=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XSPD     CPP     Q2B     LB      AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=2     L=1    ad=0.58   as=0.58   pd=4.58    ps=4.58

* -----------------------------------------------------------------------------
* PMOS cascodes
* -----------------------------------------------------------------------------

* 4 uA, gm/ID about 14 at L 2 (0.17 uA/um), W.L 48 um2, four times the
* area that the loop gain needs, because the Q1B/Q2B overlap shorts their
* sources as well (2.4 mV sigma between the two). Their sources carry the
* PMOS share of the Miller capacitors.
XMCPP    GPP     VCP     CPP     AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=24    L=2    ad=6.96   as=6.96   pd=48.58   ps=48.58
XMCPN    GPN     VCP     CPN     AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=24    L=2    ad=6.96   as=6.96   pd=48.58   ps=48.58

* Gate: half-size replica under 250k, about 0.5 V across the loads
XRCP     AVDD    RCP     AVSS    sky130_fd_pr__res_high_po w=0.35 l=249.92
XMCPR    VCP     VCP     RCP     AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=12    L=2    ad=3.48   as=3.48   pd=24.58   ps=24.58

* -----------------------------------------------------------------------------
* Class-AB mesh
* -----------------------------------------------------------------------------

* Floating pair, 2 uA each with no load current, gm/ID 14 (NMOS) and 12
* (PMOS) at L 1
XMFNP    GPP     VBN     GNP     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=2.5   L=1    ad=0.725  as=0.725  pd=5.58    ps=5.58
XMFPP    GNP     VBP     GPP     AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=4     L=1    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMFNN    GPN     VBN     GNN     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=2.5   L=1    ad=0.725  as=0.725  pd=5.58    ps=5.58
XMFPN    GNN     VBP     GPN     AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=4     L=1    ad=1.16   as=1.16   pd=8.58    ps=8.58

* Translinear stacks. The lower diodes are one tenth of the output devices,
* which sets 20 uA of quiescent current.
XMBN2    VBN     VBN     YN      AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=2.5   L=1    ad=0.725  as=0.725  pd=5.58    ps=5.58
XMBN1    YN      YN      AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=1.6   L=1    ad=0.464  as=0.464  pd=3.78    ps=3.78
XMBP2    VBP     VBP     YP      AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=4     L=1    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMBP1    YP      YP      AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=3.7   L=1    ad=1.073  as=1.073  pd=7.98    ps=7.98

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

CWGPP    GPP     AVSS    20f
CWGNP    GNP     AVSS    20f
CWGPN    GPN     AVSS    20f
CWGNN    GNN     AVSS    20f
CWCSP    CSP     AVSS    30f
CWCSN    CSN     AVSS    30f
CWCPP    CPP     AVSS    30f
CWCPN    CPN     AVSS    30f

.ends fcsum
