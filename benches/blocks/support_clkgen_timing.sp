* support_clkgen_timing : complement skew and phase high times at 40% and 60% CLK duty
* =============================================================================
* support_clkgen_timing.sp : complement skew and high times of the phases
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and inputs
* -----------------------------------------------------------------------------

* Both copies see the same CLK rising edges, 40% and 60% high
VDD    avdd    0    PWL(0 0 10u {vdd})
VCLK40 clk40src 0   PULSE(0 {vdd} 2u 20n 20n 4.98u 12.5u)
RCLK40 clk40src clk40 1k
VCLK60 clk60src 0   PULSE(0 {vdd} 2u 20n 20n 7.48u 12.5u)
RCLK60 clk60src clk60 1k

* Step pacing. A 1 GHz tone on a dummy RC, gated on for 100 ns after every
* rising CLK edge, holds the time step near 50 ps while the phases switch,
* so that the crossings are resolved to about 10 ps. At the default step
* control they scatter by up to 2 ns from period to period.
VGATE  gate  0 PULSE(0 1 1.99u 1n 1n 100n 12.5u)
BPACE  pace  0 V={v(gate)*sin(6.2832e9*time)}
RPACE  pace  pacec 1k
CPACE  pacec 0 1p

* -----------------------------------------------------------------------------
* Devices under test and gate loads
* -----------------------------------------------------------------------------

* 0.3 pF on each phase and 0.1 pF on each complement, as in support_clkgen
XD40 avdd 0 clk40 0 0 0 0 0 0 p1 p1b p2 p2b q1 q1b q2 q2b
+ s80 s16 t0 t0b t1 t1b t2 t2b t3 t3b en enb hold holdb clkgen
XCP1  p1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCP2  p2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCQ1  q1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCQ2  q2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCP1B p1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCP2B p2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCQ1B q1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCQ2B q2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

XD60 avdd 0 clk60 0 0 0 0 0 0 sp1 sp1b sp2 sp2b sq1 sq1b sq2 sq2b
+ ss80 ss16 st0 st0b st1 st1b st2 st2b st3 st3b sen senb shold sholdb clkgen
XSP1  sp1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XSP2  sp2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XSQ1  sq1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XSQ2  sq2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XSP1B sp1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XSP2B sp2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XSQ1B sq1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XSQ2B sq2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

.control
set num_threads=1
save v(avdd) v(p1) v(p1b) v(p2) v(p2b) v(q1) v(q1b) v(q2) v(q2b) v(sp1) v(sp2)
tran 10n 130u 0 200n uic

let vhalf = v(avdd)[length(v(avdd)) - 1]/2
set half = "$&vhalf"

* -----------------------------------------------------------------------------
* Complement skew
* -----------------------------------------------------------------------------

* Every phase switches once after each rising CLK edge, so the first
* crossing of a phase and of its complement after the edge belong together.
* Two edges give one rising and one falling crossing of each.
let skew_p_ns = -1
let skew_q_ns = -1
let found = 0
foreach edge 89.49u 101.99u
  foreach phase p1 p2 q1 q2
    let main = -1
    let delta = 1
    meas tran main when v($phase)=$half cross=1 from=$edge
    meas tran delta trig v($phase) val=$half cross=1 td=$edge targ v({$phase}b) val=$half cross=1 td=$edge
    if (main < 0) | (abs(main - $edge) > 200n) | (abs(delta) > 200n)
      echo "error: $phase or its complement has no crossing within 200 ns of the CLK edge at $edge"
      quit 1
    end
    let skew = abs(delta)*1e9
    let found = found + 1
    if found % 4 le 2 & found % 4 gt 0
      let skew_p_ns = max(skew_p_ns, skew)
    else
      let skew_q_ns = max(skew_q_ns, skew)
    end
  end
end
if found ne 8
  echo "error: $&found of 8 complement crossings measured"
  quit 1
end
print skew_p_ns skew_q_ns

* -----------------------------------------------------------------------------
* High times of P1 and P2
* -----------------------------------------------------------------------------

* Over two CHOP periods from 60 us, for each CLK duty
let high_diff_ns = -1
let copy = 0
foreach one p1 sp1
  let copy = copy + 1
  if copy eq 1
    set two = p2
  else
    set two = sp2
  end
  let r1 = -1
  let r2 = -1
  let s1 = -1
  let s2 = -1
  let h1 = -1
  let h2 = -1
  let k1 = -1
  let k2 = -1
  meas tran r1 when v($one)=$half rise=1 from=60u
  meas tran r2 when v($one)=$half rise=2 from=60u
  meas tran s1 when v($two)=$half rise=1 from=60u
  meas tran s2 when v($two)=$half rise=2 from=60u
  if (r1 < 0) | (r2 < 0) | (s1 < 0) | (s2 < 0)
    echo "error: P1 or P2 has fewer than two rising edges after 60 us ($one, $two)"
    quit 1
  end
  let r1 = r1 - 1n
  let r2 = r2 - 1n
  let s1 = s1 - 1n
  let s2 = s2 - 1n
  meas tran h1 trig v($one) val=$half rise=1 td=$&r1 targ v($one) val=$half fall=1 td=$&r1
  meas tran h2 trig v($one) val=$half rise=1 td=$&r2 targ v($one) val=$half fall=1 td=$&r2
  meas tran k1 trig v($two) val=$half rise=1 td=$&s1 targ v($two) val=$half fall=1 td=$&s1
  meas tran k2 trig v($two) val=$half rise=1 td=$&s2 targ v($two) val=$half fall=1 td=$&s2
  if (h1 < 10u) | (h2 < 10u) | (k1 < 10u) | (k2 < 10u)
    echo "error: a high time of $one or $two is missing or under 10 us"
    quit 1
  end
  let high_one_ns = (h1 + h2)/2*1e9
  let high_two_ns = (k1 + k2)/2*1e9
  print high_one_ns high_two_ns
  let high_diff_ns = max(high_diff_ns, abs(high_one_ns - high_two_ns))
end
print high_diff_ns
.endc

.end
