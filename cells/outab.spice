* =============================================================================
* outab.spice : class-AB output stage, compensation and CMFB
* =============================================================================

.subckt outab AVDD AVSS OUTP OUTN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT
+ CPP CPN

* -----------------------------------------------------------------------------
* Output devices
* -----------------------------------------------------------------------------

* 20 uA quiescent, gm/ID 12 at L 1 (NMOS 1.29 uA/um, PMOS 0.545 uA/um)
XMOPP    OUTP    GPP     AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=37    L=1    ad=10.73  as=10.73  pd=74.58   ps=74.58
XMONP    OUTP    GNP     AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=16    L=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
XMOPN    OUTN    GPN     AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=37    L=1    ad=10.73  as=10.73  pd=74.58   ps=74.58
XMONN    OUTN    GNN     AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=16    L=1    ad=4.64   as=4.64   pd=32.58   ps=32.58

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------

* Cascoded Miller, 100 pF per side, split between the NMOS cascode source
* (62.5 pF, m3_1) and the PMOS cascode source (37.5 pF, m3_2). CH2P steps
* the branch current by the load mismatch at every edge, which moves the two
* cascode sources in opposite directions by the step over their gm + gmbs
* (111 and 67 uS at tt). The split in that ratio leaves the output still.
* The two are stacked, so the metal4 between them is the output, the m3_1
* bottom plate is CSP and the m3_2 top plate is CPP.
XCMP1    OUTP    CSP     sky130_fd_pr__cap_mim_m3_1 w=176.6 l=176.6
XCMP2    CPP     OUTP    sky130_fd_pr__cap_mim_m3_2 w=136.8 l=136.8
XCMN1    OUTN    CSN     sky130_fd_pr__cap_mim_m3_1 w=176.6 l=176.6
XCMN2    CPN     OUTN    sky130_fd_pr__cap_mim_m3_2 w=136.8 l=136.8

* 5 pF straight to the gates. Without it the cascode and the output device
* form an almost undamped inner loop above 1 MHz.
XCCNP    OUTP    GNP     sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCCPP    OUTP    GPP     sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCCNN    OUTN    GNN     sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCCPN    OUTN    GPN     sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* -----------------------------------------------------------------------------
* Common-mode sense and reference
* -----------------------------------------------------------------------------

XRSP     OUTP    VCMS    AVSS    sky130_fd_pr__res_high_po w=0.35 l=249.92
XRSN     OUTN    VCMS    AVSS    sky130_fd_pr__res_high_po w=0.35 l=249.92
XRDH     AVDD    VOCM    AVSS    sky130_fd_pr__res_high_po w=0.35 l=500.81
XRDL     VOCM    AVSS    AVSS    sky130_fd_pr__res_high_po w=0.35 l=500.81

* -----------------------------------------------------------------------------
* CMFB amplifier
* -----------------------------------------------------------------------------

* Pin diodes, 2 uA, gm/ID 8 (NMOS) and 6 (PMOS) at L 4. IN_OUT has no
* other use here.
XMIPN    IP_OUT  IP_OUT  AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=3     L=4    ad=0.87   as=0.87   pd=6.58    ps=6.58
XMINP    IN_OUT  IN_OUT  AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=4.2   L=4    ad=1.218  as=1.218  pd=8.98    ps=8.98

* 4 uA tail from two pin copies
XMTA     TC      IP_OUT  AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=3     L=4    ad=0.87   as=0.87   pd=6.58    ps=6.58
XMTB     TC      IP_OUT  AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=3     L=4    ad=0.87   as=0.87   pd=6.58    ps=6.58

* Input pair, 2 uA each, gm/ID 14 at L 2 (0.2 uA/um)
XMCA     CMC     VCMS    TC      AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=2    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMCB     DB      VOCM    TC      AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=2    ad=2.9    as=2.9    pd=20.58   ps=20.58

* Diode loads, one load unit each, so CMC mirrors 2 uA into 4 uA loads
XMDA     CMC     CMC     AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=9     L=8    ad=2.61   as=2.61   pd=18.58   ps=18.58
XMDB     DB      DB      AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=9     L=8    ad=2.61   as=2.61   pd=18.58   ps=18.58

* -----------------------------------------------------------------------------
* MIM bottom plates
* -----------------------------------------------------------------------------

* Metal3 plates over field at 12.4 aF/um2 and 41 aF/um of edge. The m3_2
* bottom plates are the output's metal4 over the m3_1 plates and add nothing
* to the substrate.
CBCSP    CSP     AVSS    416f
CBCSN    CSN     AVSS    416f
CBGNP    GNP     AVSS    39f
CBGPP    GPP     AVSS    39f
CBGNN    GNN     AVSS    39f
CBGPN    GPN     AVSS    39f

.ends outab
