* =============================================================================
* gm12.spice : matched Gm1 and Gm2 transconductors with choppers
* =============================================================================

* The tail mirror and its cascodes are in gm12_tail, which feeds S1 and S2.

.subckt gm12 AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B S1 S2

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

.ends gm12
