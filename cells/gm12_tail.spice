* =============================================================================
* gm12_tail.spice : tail mirror and cascodes of the Gm1 and Gm2 pairs
* =============================================================================

.subckt gm12_tail AVDD AVSS IN_GM S1 S2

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

.ends gm12_tail
