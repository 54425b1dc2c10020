* support_clkgen : clock divider, phase timing and supply current
* =============================================================================
* support_clkgen.sp : clock divider, phase timing and supply current
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and inputs
* -----------------------------------------------------------------------------

* AVDD rises in 10 us while CLK already runs, so each divider starts from
* whatever state the power-up leaves. The second copy sees CLK inverted.
VDD   avdd    0    PWL(0 0 10u {vdd})
VCLK  clksrc  0    PULSE(0 {vdd} 2u 20n 20n 6.23u 12.5u)
RCLK  clksrc  clk  1k
VCLKB clkbsrc 0    PULSE({vdd} 0 2u 20n 20n 6.23u 12.5u)
RCLKB clkbsrc clkb 1k

* Static pins, set the other way on the second copy
VRNG  range   0 0
VTR3  trim3   0 {vdd}
VTR2  trim2   0 0
VTR1  trim1   0 0
VTR0  trim0   0 0
VEN   rrl_en  0 {vdd}
VARNG arange  0 {vdd}
VATR3 atrim3  0 0
VATR2 atrim2  0 {vdd}
VATR1 atrim1  0 {vdd}
VATR0 atrim0  0 {vdd}
VAEN  arrl_en 0 0

* -----------------------------------------------------------------------------
* Device under test and gate loads
* -----------------------------------------------------------------------------

XDUT avdd 0 clk range trim3 trim2 trim1 trim0 rrl_en p1 p1b p2 p2b q1 q1b q2 q2b
+ sel80 sel16 t0 t0b t1 t1b t2 t2b t3 t3b en enb hold holdb clkgen

* 0.3 pF on each phase and 0.1 pF on each complement
XCP1  p1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCP2  p2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCQ1  q1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCQ2  q2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCP1B p1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCP2B p2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCQ1B q1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCQ2B q2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

XALT avdd 0 clkb arange atrim3 atrim2 atrim1 atrim0 arrl_en ap1 ap1b ap2 ap2b aq1 aq1b aq2 aq2b
+ asel80 asel16 at0 at0b at1 at1b at2 at2b at3 at3b aen aenb ahold aholdb clkgen
XAP1  ap1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XAP2  ap2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XAQ1  aq1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XAQ2  aq2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XAP1B ap1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XAP2B ap2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XAQ1B aq1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XAQ2B aq2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

.control
set num_threads=1
save v(avdd) v(xdut.chop) v(xalt.chop) v(p1) v(p2) v(q1) v(q2) v(p1b) v(p2b) v(q1b) v(q2b) i(vdd)
save v(sel80) v(sel16) v(t3) v(t3b) v(t2) v(t2b) v(t1) v(t1b) v(t0) v(t0b) v(en) v(enb)
save v(asel80) v(asel16) v(at3) v(at3b) v(at2) v(at2b) v(at1) v(at1b) v(at0) v(at0b) v(aen) v(aenb)
tran 10n 185u 0 200n uic

let vhalf = v(avdd)[length(v(avdd)) - 1]/2
set half = "$&vhalf"

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------

* Four whole CHOP periods from 60 us, second copy first
let arise1 = -1
let arise5 = -1
meas tran arise1 when v(xalt.chop)=$half rise=1 from=60u
meas tran afall1 when v(xalt.chop)=$half fall=1 from=$&arise1
meas tran arise2 when v(xalt.chop)=$half rise=2 from=60u
meas tran afall2 when v(xalt.chop)=$half fall=2 from=$&arise1
meas tran arise3 when v(xalt.chop)=$half rise=3 from=60u
meas tran afall3 when v(xalt.chop)=$half fall=3 from=$&arise1
meas tran arise4 when v(xalt.chop)=$half rise=4 from=60u
meas tran afall4 when v(xalt.chop)=$half fall=4 from=$&arise1
meas tran arise5 when v(xalt.chop)=$half rise=5 from=60u
if (arise1 < 0) | (arise5 < 0)
  echo "error: CHOP of the second copy has fewer than four periods after power-up"
  quit 1
end
let chop_period_us = (arise5 - arise1)/4*1e6
let duty_pct = 100*((afall1 - arise1) + (afall2 - arise2) + (afall3 - arise3) + (afall4 - arise4))/(arise5 - arise1)
let divider_ok = abs(chop_period_us - 25) lt 0.025
print chop_period_us duty_pct divider_ok

let rise1 = -1
let rise5 = -1
meas tran rise1 when v(xdut.chop)=$half rise=1 from=60u
meas tran fall1 when v(xdut.chop)=$half fall=1 from=$&rise1
meas tran rise2 when v(xdut.chop)=$half rise=2 from=60u
meas tran fall2 when v(xdut.chop)=$half fall=2 from=$&rise1
meas tran rise3 when v(xdut.chop)=$half rise=3 from=60u
meas tran fall3 when v(xdut.chop)=$half fall=3 from=$&rise1
meas tran rise4 when v(xdut.chop)=$half rise=4 from=60u
meas tran fall4 when v(xdut.chop)=$half fall=4 from=$&rise1
meas tran rise5 when v(xdut.chop)=$half rise=5 from=60u
if (rise1 < 0) | (rise5 < 0)
  echo "error: CHOP has fewer than four periods after power-up"
  quit 1
end

let chop_period_us = (rise5 - rise1)/4*1e6
let duty_pct = 100*((fall1 - rise1) + (fall2 - rise2) + (fall3 - rise3) + (fall4 - rise4))/(rise5 - rise1)
let divider_ok = abs(chop_period_us - 25) lt 0.025
print chop_period_us duty_pct divider_ok

* -----------------------------------------------------------------------------
* Dead time and overlap
* -----------------------------------------------------------------------------

* CHOP falling edge: P1 falls before P2 rises, Q2 rises before Q1 falls
meas tran p1_fall when v(p1)=$half fall=1 from=$&rise2
meas tran p2_rise when v(p2)=$half rise=1 from=$&rise2
meas tran q2_rise when v(q2)=$half rise=1 from=$&rise2
meas tran q1_fall when v(q1)=$half fall=1 from=$&rise2

* CHOP rising edge: P2 falls before P1 rises, Q1 rises before Q2 falls
meas tran p2_fall when v(p2)=$half fall=1 from=$&fall2
meas tran p1_rise when v(p1)=$half rise=1 from=$&fall2
meas tran q1_rise when v(q1)=$half rise=1 from=$&fall2
meas tran q2_fall when v(q2)=$half fall=1 from=$&fall2

let dead_fall_ns = (p2_rise - p1_fall)*1e9
let dead_rise_ns = (p1_rise - p2_fall)*1e9
let overlap_fall_ns = (q1_fall - q2_rise)*1e9
let overlap_rise_ns = (q2_fall - q1_rise)*1e9
print dead_fall_ns dead_rise_ns overlap_fall_ns overlap_rise_ns

* P1 and Q1 high, P2 and Q2 low, in the middle of the half where CHOP is
* high, and each complement the other way
let middle = (rise3 + fall3)/2
meas tran p1_mid find v(p1) at=$&middle
meas tran q1_mid find v(q1) at=$&middle
meas tran p2_mid find v(p2) at=$&middle
meas tran q2_mid find v(q2) at=$&middle
meas tran p1b_mid find v(p1b) at=$&middle
meas tran q1b_mid find v(q1b) at=$&middle
meas tran p2b_mid find v(p2b) at=$&middle
meas tran q2b_mid find v(q2b) at=$&middle
let phase_high = (p1_mid gt vhalf) & (q1_mid gt vhalf) & (p2b_mid gt vhalf) & (q2b_mid gt vhalf)
let phase_low = (p2_mid lt vhalf) & (q2_mid lt vhalf) & (p1b_mid lt vhalf) & (q1b_mid lt vhalf)
let phase_ok = phase_high & phase_low
print phase_ok

* -----------------------------------------------------------------------------
* Static controls
* -----------------------------------------------------------------------------

* Last point of the run. High outputs must be above 90% of AVDD and low
* outputs below 10%.
let last = length(v(avdd)) - 1
let top = 0.9*v(avdd)[last]
let bottom = 0.1*v(avdd)[last]
let high_a = (v(sel80)[last] gt top) & (v(t3)[last] gt top) & (v(t2b)[last] gt top) & (v(t1b)[last] gt top) & (v(t0b)[last] gt top) & (v(en)[last] gt top)
let low_a = (v(sel16)[last] lt bottom) & (v(t3b)[last] lt bottom) & (v(t2)[last] lt bottom) & (v(t1)[last] lt bottom) & (v(t0)[last] lt bottom) & (v(enb)[last] lt bottom)
let high_b = (v(asel16)[last] gt top) & (v(at3b)[last] gt top) & (v(at2)[last] gt top) & (v(at1)[last] gt top) & (v(at0)[last] gt top) & (v(aenb)[last] gt top)
let low_b = (v(asel80)[last] lt bottom) & (v(at3)[last] lt bottom) & (v(at2b)[last] lt bottom) & (v(at1b)[last] lt bottom) & (v(at0b)[last] lt bottom) & (v(aen)[last] lt bottom)
let static_ok = high_a & low_a & high_b & low_b
print static_ok

* -----------------------------------------------------------------------------
* Supply current
* -----------------------------------------------------------------------------

meas tran iavg avg i(vdd) from=$&rise1 to=$&rise5
let idd_ua = -iavg*1e6
print idd_ua
.endc

.end
