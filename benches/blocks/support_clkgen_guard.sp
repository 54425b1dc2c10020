* support_clkgen_guard : clock watchdog and range hold
* =============================================================================
* support_clkgen_guard.sp : clock watchdog and range hold
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and inputs
* -----------------------------------------------------------------------------

* CLK starts 10 us after AVDD has settled and stops after its edge at
* 1320 us. RANGE rises at 100 us and falls at 700 us.
VDD   avdd     0     PWL(0 0 10u {vdd})
VCLK  clksrc   0     PULSE(0 {vdd} 20u 20n 20n 6.23u 12.5u 105)
RCLK  clksrc   clk   1k
VRNG  rangesrc 0     PWL(0 0 100u 0 100.02u {vdd} 700u {vdd} 700.02u 0)
RRNG  rangesrc range 1k

* -----------------------------------------------------------------------------
* Device under test and gate loads
* -----------------------------------------------------------------------------

XDUT avdd 0 clk range 0 0 0 0 0 p1 p1b p2 p2b q1 q1b q2 q2b
+ sel80 sel16 t0 t0b t1 t1b t2 t2b t3 t3b en enb hold holdb clkgen
XCP1  p1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCP2  p2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCQ1  q1  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCQ2  q2  0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCP1B p1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCP2B p2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCQ1B q1b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XCQ2B q2b 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

.control
set num_threads=1
save v(avdd) v(xdut.chop) v(xdut.run) v(hold)
tran 10n 1.45m 0 200n uic

let vhalf = v(avdd)[length(v(avdd)) - 1]/2
set half = "$&vhalf"

* -----------------------------------------------------------------------------
* Watchdog
* -----------------------------------------------------------------------------

let run_before = -1
let run_during = -1
meas tran run_before max v(xdut.run) from=12u to=19.9u
meas tran run_during min v(xdut.run) from=60u to=1300u
if (run_before < 0) | (run_during < 0)
  echo "error: RUN was not measured before or while the clock runs"
  quit 1
end
let watch_ok = (run_before lt 0.2*vhalf) & (run_during gt 1.8*vhalf)
print run_before run_during watch_ok

let last_edge = -1
let run_fall = -1
meas tran last_edge when v(xdut.chop)=$half cross=LAST
meas tran run_fall when v(xdut.run)=$half fall=1 from=$&last_edge
if (last_edge < 1300u) | (run_fall < 0)
  echo "error: no last CHOP edge after 1300 us or no fall of RUN after it"
  quit 1
end
let watch_stop_us = (run_fall - last_edge)*1e6
print watch_stop_us

* -----------------------------------------------------------------------------
* Range hold
* -----------------------------------------------------------------------------

let rise_start = -1
let fall_start = -1
let rise_end = -1
let fall_end = -1
meas tran rise_start find v(hold) at=101u
meas tran fall_start find v(hold) at=701u
meas tran rise_end when v(hold)=$half fall=1 from=100u
meas tran fall_end when v(hold)=$half fall=1 from=700u
if (rise_start < 1.8*vhalf) | (fall_start < 1.8*vhalf)
  echo "error: HOLD is not high 1 us after a RANGE edge"
  quit 1
end
if (rise_end < 0) | (fall_end < 0) | (rise_end > 700u) | (fall_end > 1300u)
  echo "error: HOLD did not fall before the next RANGE edge or while the clock ran"
  quit 1
end
let hold_rise_ms = (rise_end - 100u)*1e3
let hold_fall_ms = (fall_end - 700u)*1e3
let hold_ms = min(hold_rise_ms, hold_fall_ms)
print hold_rise_ms hold_fall_ms hold_ms
.endc

.end
