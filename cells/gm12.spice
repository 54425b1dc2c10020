* =============================================================================
* gm12.spice : matched Gm1 and Gm2 transconductors with choppers
* =============================================================================

.subckt gm12 AVDD AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B IN_GM

* -----------------------------------------------------------------------------
* Tail mirror
* -----------------------------------------------------------------------------

* 2 uA reference, one third of a tail unit. The tables stop at L 8, so
* gm/ID 6 at 0.15 uA/um is taken from the operating point.
XMREF    IN_GM   IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=13.33 L=12   ad=3.866  as=3.866  pd=27.24   ps=27.24

* Tail units, 6 uA each, 4 per tail. L 12 gives 1920 um2 per tail at gm/ID 6,
* for a threshold-limited tail mismatch near 0.16 % sigma.
XMT1A    T1      IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=40    L=12   ad=11.6   as=11.6   pd=80.58   ps=80.58
XMT1B    T1      IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=40    L=12   ad=11.6   as=11.6   pd=80.58   ps=80.58
XMT1C    T1      IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=40    L=12   ad=11.6   as=11.6   pd=80.58   ps=80.58
XMT1D    T1      IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=40    L=12   ad=11.6   as=11.6   pd=80.58   ps=80.58
XMT2A    T2      IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=40    L=12   ad=11.6   as=11.6   pd=80.58   ps=80.58
XMT2B    T2      IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=40    L=12   ad=11.6   as=11.6   pd=80.58   ps=80.58
XMT2C    T2      IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=40    L=12   ad=11.6   as=11.6   pd=80.58   ps=80.58
XMT2D    T2      IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=40    L=12   ad=11.6   as=11.6   pd=80.58   ps=80.58

* Tail cascodes, gm/ID 12 at L 1, 0.545 uA/um
XMTC1    S1      VCT     T1      AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=44    L=1    ad=12.76  as=12.76  pd=88.58   ps=88.58
XMTC2    S2      VCT     T2      AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=44    L=1    ad=12.76  as=12.76  pd=88.58   ps=88.58

* Cascode gate: the replica diode at cascode density sits under 225k, so the
* tail units keep about 0.45 V across them.
XMCOPY   VBN     IN_GM   AVDD    AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=13.33 L=12   ad=3.866  as=3.866  pd=27.24   ps=27.24
XMBD     VBN     VBN     AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=3     L=4    ad=0.87   as=0.87   pd=6.58    ps=6.58
XMBS     VCT     VBN     AVSS    AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=3     L=4    ad=0.87   as=0.87   pd=6.58    ps=6.58
XRCT     AVDD    RCT     AVSS    sky130_fd_pr__res_high_po w=0.35 l=224.83
XMCR     VCT     VCT     RCT     AVDD   sky130_fd_pr__pfet_g5v0d10v5 W=3.67  L=1    ad=1.064  as=1.064  pd=7.92    ps=7.92

* -----------------------------------------------------------------------------
* Gm1, bridge input
* -----------------------------------------------------------------------------

* Each device is 4 units, 12 uA, gm/ID 17 at L 2 (0.039 uA/um), W.L 600 um2.
* The well is the pair's own source.
XM1A1    FA      GA1     S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM1A2    FA      GA1     S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM1A3    FA      GA1     S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM1A4    FA      GA1     S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM1B1    FB      GB1     S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM1B2    FB      GB1     S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM1B3    FB      GB1     S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM1B4    FB      GB1     S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58

* Row-end dummies
XMD1L    S1      S1      S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XMD1R    S1      S1      S1      S1     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58

* -----------------------------------------------------------------------------
* Gm2, feedback taps
* -----------------------------------------------------------------------------

XM2A1    FA      GA2     S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM2A2    FA      GA2     S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM2A3    FA      GA2     S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM2A4    FA      GA2     S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM2B1    FB      GB2     S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM2B2    FB      GB2     S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM2B3    FB      GB2     S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XM2B4    FB      GB2     S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58

* Row-end dummies
XMD2L    S2      S2      S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58
XMD2R    S2      S2      S2      S2     sky130_fd_pr__pfet_g5v0d10v5 W=75    L=2    ad=21.75  as=21.75  pd=150.58  ps=150.58

* -----------------------------------------------------------------------------
* CH1 input chopper
* -----------------------------------------------------------------------------

* About 250 ohm on at 0.6 V with full AVDD drive
XS1A     GA1     P1      INP     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XS1B     GB1     P1      INN     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XS1C     GB1     P2      INP     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XS1D     GA1     P2      INN     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58

* Half-size dummies take back the gate-side channel charge
XS1E     GA1     P1B     GA1     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=5     L=0.5  ad=1.45   as=1.45   pd=10.58   ps=10.58
XS1F     GA1     P2B     GA1     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=5     L=0.5  ad=1.45   as=1.45   pd=10.58   ps=10.58
XS1G     GB1     P1B     GB1     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=5     L=0.5  ad=1.45   as=1.45   pd=10.58   ps=10.58
XS1H     GB1     P2B     GB1     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=5     L=0.5  ad=1.45   as=1.45   pd=10.58   ps=10.58

* -----------------------------------------------------------------------------
* CH1F feedback chopper
* -----------------------------------------------------------------------------

* FBN drives the FA side during P1, so Gm2 subtracts from Gm1 at the fold nodes
XS2A     GA2     P1      FBN     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XS2B     GB2     P1      FBP     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XS2C     GB2     P2      FBN     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XS2D     GA2     P2      FBP     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=10    L=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58

XS2E     GA2     P1B     GA2     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=5     L=0.5  ad=1.45   as=1.45   pd=10.58   ps=10.58
XS2F     GA2     P2B     GA2     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=5     L=0.5  ad=1.45   as=1.45   pd=10.58   ps=10.58
XS2G     GB2     P1B     GB2     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=5     L=0.5  ad=1.45   as=1.45   pd=10.58   ps=10.58
XS2H     GB2     P2B     GB2     AVSS   sky130_fd_pr__nfet_g5v0d10v5 W=5     L=0.5  ad=1.45   as=1.45   pd=10.58   ps=10.58

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

CWGA1    GA1     AVSS    10f
CWGB1    GB1     AVSS    10f
CWGA2    GA2     AVSS    10f
CWGB2    GB2     AVSS    10f
CWFA     FA      AVSS    30f
CWFB     FB      AVSS    30f

.ends gm12
