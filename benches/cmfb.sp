* cmfb : common-mode loop gain with 20 pF per output, CLK held, RRL off
* =============================================================================
* cmfb.sp : output common-mode loop phase margin
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

* -----------------------------------------------------------------------------
* Amplifier opened at the common-mode control
* -----------------------------------------------------------------------------

XCORE  AVDD 0 INP INN FBP FBN OUTP OUTN CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0
+ RRL_EN GPP GNP GPN GNN CSP CSN CMCI IP_OUT IN_OUT SEL80 SEL16 T0 T0B T1 T1B
+ T2 T2B T3 T3B CPP CPN vasel_core
XOUTAB AVDD 0 OUTP OUTN GPP GNP GPN GNN CSP CSN CMCO IP_OUT IN_OUT CPP CPN
+ outab
XFBNET OUTP OUTN FBP FBN SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B 0 fbnet

LBREAK CMCO CMCI 1e6
CINJ   CMCI INJ 1
VINJ   INJ 0 dc 0 ac 1

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------

VDD     AVDD 0 {vdd}
XPINS   AVDD INP INN OUTP OUTN CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0 RRL_EN static_pins

.include benches/held_clock.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
print v(outp) v(outn) v(cmco)
ac dec 20 1 100meg
let loop = -v(cmco) / v(cmci)
let tr = real(loop)
let ti = imag(loop)
wrdata cmfb.txt tr ti
.endc
.end
