core_op: operating point of gm12, fcsum and outab at the gain-80 tap
* =============================================================================
* core_op.sp : operating point of the main signal path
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
op

* Node voltages
let vfold = (v(fa) + v(fb)) / 2
let vocm_out = (v(outp) + v(outn)) / 2
echo "fold_v = $&vfold"
echo "out_cm_v = $&vocm_out"
let vgn = v(gnp)
let vgp = v(gpp)
echo "gn_v = $&vgn"
echo "gp_v = $&vgp"

* Saturation margins, |VDS| - |VDSAT|
let margin_min = 10
let margin = abs(@m.xgm.xmt1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xgm.xmt1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_tail_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xgm.xmtc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xgm.xmtc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_tail_cas_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
* The extraction renames the pair devices, so the pairs' margins come from the
* nodes, against five thermal voltages at 85 C (0.15 V) for their moderate
* inversion.
let margin = v(s1) - v(fa) - 0.15
echo "sat_gm1_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = v(s2) - v(fa) - 0.15
echo "sat_gm2_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xfc.xmsa1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xfc.xmsa1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sat_sink_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xfc.xmcnp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xfc.xmcnp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sat_ncas_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xfc.xmla1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xfc.xmla1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_load_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xfc.xmcpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xfc.xmcpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_pcas_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xfc.xmfnp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xfc.xmfnp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sat_mesh_n_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xfc.xmfpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xfc.xmfpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_mesh_p_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xout.xmopp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xout.xmopp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "sat_out_p_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xout.xmonp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xout.xmonp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sat_out_n_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xout.xmca.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xout.xmca.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sat_cmfb_pair_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
let margin = abs(@m.xout.xmta.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xout.xmta.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sat_cmfb_tail_v = $&margin"
let margin_min = (margin_min + margin - abs(margin_min - margin)) / 2
echo "sat_min_v = $&margin_min"

* Branch currents
let current = 1e6 * abs(@m.xgm.xmtc1.msky130_fd_pr__pfet_g5v0d10v5[id])
let tail_ua = current
echo "tail_ua = $&tail_ua"
let current = 1e6 * abs(@m.xfc.xmsa1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xfc.xmsa2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xfc.xmsa3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xfc.xmsa4.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink_ua = current
echo "sink_ua = $&sink_ua"
let current = 1e6 * abs(@m.xfc.xmla1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xfc.xmla2.msky130_fd_pr__pfet_g5v0d10v5[id])
let branch_ua = current
echo "branch_ua = $&branch_ua"
let current = 1e6 * abs(@m.xout.xmonp.msky130_fd_pr__nfet_g5v0d10v5[id])
let out_n_ua = current
echo "out_n_ua = $&out_n_ua"
let current = 1e6 * abs(@m.xout.xmopp.msky130_fd_pr__pfet_g5v0d10v5[id])
let out_p_ua = current
echo "out_p_ua = $&out_p_ua"
let current = 1e6 * abs(@m.xout.xmta.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xout.xmtb.msky130_fd_pr__nfet_g5v0d10v5[id])
let cmfb_ua = current
echo "cmfb_ua = $&cmfb_ua"

* Cascode transconductances, gm + gmbs, which set the Miller split
let gm_ncas = 1e6 * (@m.xfc.xmcnp.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xfc.xmcnp.msky130_fd_pr__nfet_g5v0d10v5[gmbs])
let gm_pcas = 1e6 * (@m.xfc.xmcpp.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xfc.xmcpp.msky130_fd_pr__pfet_g5v0d10v5[gmbs])
let split_n = gm_ncas / (gm_ncas + gm_pcas)
echo "gm_ncas_us = $&gm_ncas"
echo "gm_pcas_us = $&gm_pcas"
echo "split_n = $&split_n"

* Supply of the three blocks, less the string and the bias and Gm4 stand-ins
let idd_core = 1e6 * (-i(vdd) - v(x) / 23k - 6u)
echo "idd_core_ua = $&idd_core"

* Plan budget lines: tails, output branches, output quiescent and CMFB
let idd_main = 2 * tail_ua + 2 * branch_ua + 2 * out_n_ua + cmfb_ua
echo "idd_main_ua = $&idd_main"
.endc

.end
