* support_bias : bias output currents and supply current
* =============================================================================
* support_bias.sp : bias output currents and supply current
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The loads have their own supply so that the bias pin current is the block's own.
VDD   avdd  0 {vdd}
VLOAD aload 0 {vdd}

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* PMOS diodes on the sinks, NMOS diodes on the sources, as in the load blocks
VMGM dgm in_gm  0
XLGM dgm dgm aload aload sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMNF dnf in_fcs 0
XLNF dnf dnf aload aload sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMNO dno in_out 0
XLNO dno dno aload aload sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMNR dnr in_rrl 0
XLNR dnr dnr aload aload sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

VMPF ip_fcs dpf 0
XLPF dpf    dpf 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMPO ip_out dpo 0
XLPO dpo    dpo 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMPR ip_rrl dpr 0
XLPR dpr    dpr 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

XDUT avdd 0 in_gm ip_fcs in_fcs ip_out in_out ip_rrl in_rrl bias

.control
set num_threads=1
op

let in_gm_ua  = i(vmgm)*1e6
let in_fcs_ua = i(vmnf)*1e6
let in_out_ua = i(vmno)*1e6
let in_rrl_ua = i(vmnr)*1e6
let ip_fcs_ua = i(vmpf)*1e6
let ip_out_ua = i(vmpo)*1e6
let ip_rrl_ua = i(vmpr)*1e6
compose outputs values $&in_gm_ua $&in_fcs_ua $&in_out_ua $&in_rrl_ua $&ip_fcs_ua $&ip_out_ua $&ip_rrl_ua
let spread_pct = 100*(vecmax(outputs) - vecmin(outputs))/mean(outputs)

* Own pin current, and the whole bias with the four sunk currents counted once
let idd_ua   = -i(vdd)*1e6
let itotal_ua = idd_ua + in_gm_ua + in_fcs_ua + in_out_ua + in_rrl_ua

* A core left in its zero state or a kick still asserted voids the run.
let kick_v = v(xdut.kick)
if (vecmin(outputs) < 0.5) | (kick_v > 0.3)
  echo "error: bias core not running"
  quit 1
end

print in_gm_ua in_fcs_ua in_out_ua in_rrl_ua ip_fcs_ua ip_out_ua ip_rrl_ua
print spread_pct idd_ua itotal_ua kick_v
.endc

.end
