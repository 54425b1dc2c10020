* support_fbnet : feedback string gains, trim step and switch resistance
* =============================================================================
* support_fbnet.sp : feedback string gains, trim step and switch resistance
* =============================================================================

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

* The control section moves these with alter: outputs, range and trim code.
VREF  vref  0 {vdd}
VOUTP outp  0 {vdd/2}
VOUTN outn  0 {vdd/2}

VS80  sel80 0 {vdd}
VS16  sel16 0 0
VT3   t3  0 {vdd}
VT3B  t3b 0 0
VT2   t2  0 0
VT2B  t2b 0 {vdd}
VT1   t1  0 0
VT1B  t1b 0 {vdd}
VT0   t0  0 0
VT0B  t0b 0 {vdd}

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

* FBP and FBN see the Gm2 gates, which draw no DC current.
XDUT outp outn fbp fbn sel80 sel16 t0 t0b t1 t1b t2 t2b t3 t3b 0 fbnet

.control
set num_threads=1

* Each op opens a new plot, so results are carried in variables. Gains are
* slopes between -1 V and +1 V of output difference, which keeps the tap
* offset from string mismatch out of them.

* -----------------------------------------------------------------------------
* Common mode and offsets at code 8
* -----------------------------------------------------------------------------

op
let vddv = v(vref)
set supply = "$&vddv"
let vx_v = v(xdut.common)
let istring_ua = -(i(voutp) + i(voutn))*0.5e6
let tapcm80_dev_mv = 1000*abs((v(fbp) + v(fbn))/2 - 0.6)
let fb_offset80_uv = 1e6*abs(v(fbp) - v(fbn))
print vx_v istring_ua tapcm80_dev_mv fb_offset80_uv

alter vs80 dc = 0
alter vs16 dc = $supply
op
let tapcm16_dev_mv = 1000*abs((v(fbp) + v(fbn))/2 - 0.6)
let fb_offset16_uv = 1e6*abs(v(fbp) - v(fbn))
let fb_offset16_signed_uv = 1e6*(v(fbp) - v(fbn))
print tapcm16_dev_mv fb_offset16_uv fb_offset16_signed_uv

* -----------------------------------------------------------------------------
* Gains at code 8
* -----------------------------------------------------------------------------

let high = $supply/2 + 0.5
let low = $supply/2 - 0.5
set high = "$&high"
set low = "$&low"

foreach range 16 80
  if $range = 80
    alter vs80 dc = $supply
    alter vs16 dc = 0
  end
  alter voutp dc = $high
  alter voutn dc = $low
  op
  let tap = v(fbp) - v(fbn)
  set tapup = "$&tap"
  alter voutp dc = $low
  alter voutn dc = $high
  op
  let gain = 2/($tapup - (v(fbp) - v(fbn)))
  set gain$range = "$&gain"
end
let g80 = $gain80
let g16 = $gain16
let ratio_err_pct = 100*(g80/g16/5 - 1)
print g80 g16 ratio_err_pct

* -----------------------------------------------------------------------------
* Trim steps
* -----------------------------------------------------------------------------

* One step for each code change from 0 to 15, each printed as trim_lsb_pct
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level3 = bit3*$supply
  let level2 = bit2*$supply
  let level1 = bit1*$supply
  let level0 = bit0*$supply
  let inverse3 = $supply - level3
  let inverse2 = $supply - level2
  let inverse1 = $supply - level1
  let inverse0 = $supply - level0
  alter vt3 dc = $&level3
  alter vt3b dc = $&inverse3
  alter vt2 dc = $&level2
  alter vt2b dc = $&inverse2
  alter vt1 dc = $&level1
  alter vt1b dc = $&inverse1
  alter vt0 dc = $&level0
  alter vt0b dc = $&inverse0
  alter voutp dc = $high
  alter voutn dc = $low
  op
  let tap = v(fbp) - v(fbn)
  set tapup = "$&tap"
  alter voutp dc = $low
  alter voutn dc = $high
  op
  let gain = 2/($tapup - (v(fbp) - v(fbn)))
  if $code > 0
    let trim_lsb_pct = 100*(gain/$gainprev - 1)
    print trim_lsb_pct
  else
    set gainzero = "$&gain"
  end
  set gainprev = "$&gain"
end
let trim_span_pct = 100*($gainprev/$gainzero - 1)
print trim_span_pct

* -----------------------------------------------------------------------------
* Series trim switches
* -----------------------------------------------------------------------------

* Code 15 puts all four series switches in the string. Full-scale output of
* range 80 raises the positive side, where the switches are weakest.
let high = $supply/2 + 0.97
let low = $supply/2 - 0.97
alter voutp dc = $&high
alter voutn dc = $&low
op
let istring = -i(voutp)
let rsw_ohm = (v(xdut.seg3p) - v(xdut.trim3p) + v(xdut.seg2p) - v(xdut.trim2p) + v(xdut.seg1p) - v(xdut.trim1p) + v(xdut.seg0p) - v(xdut.tap16p))/istring
print rsw_ohm
let istring = -i(voutn)
let rsw_ohm = (v(xdut.seg3n) - v(xdut.trim3n) + v(xdut.seg2n) - v(xdut.trim2n) + v(xdut.seg1n) - v(xdut.trim1n) + v(xdut.seg0n) - v(xdut.tap16n))/istring
print rsw_ohm
.endc

.end
