* loop : main loop gain at gain 16 with 20 pF per output, CLK held, RRL off
* =============================================================================
* loop.sp : main-loop phase margin
* =============================================================================

.include cells/vasel.spice
.include benches/fixture.spice

* -----------------------------------------------------------------------------
* Amplifier opened at the Gm2 inputs
* -----------------------------------------------------------------------------
* The inductors close the loop at DC and open it for the sweep. The taps keep
* their load, because each still sees its side of the chopper and Gm2 gates
* through the injection capacitor.

XCORE  AVDD 0 INP INN FBIP FBIN OUTP OUTN CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0
+ RRL_EN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT SEL80 SEL16 T0 T0B T1 T1B
+ T2 T2B T3 T3B CPP CPN vasel_core
XOUTAB AVDD 0 OUTP OUTN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT CPP CPN
+ outab
XFBNET OUTP OUTN FBOP FBON SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B 0 fbnet

LBREAKP FBOP FBIP 1e6
LBREAKN FBON FBIN 1e6
CINJP   FBIP INJP 1
CINJN   FBIN INJN 1
VINJP   INJP 0 dc 0 ac 0.5
VINJN   INJN 0 dc 0 ac 0.5 180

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
print v(outp) v(outn) v(fbop) v(fbon)
ac dec 20 1 100meg
let loop = -(v(fbop) - v(fbon)) / (v(fbip) - v(fbin))
let tr = real(loop)
let ti = imag(loop)
wrdata loop.txt tr ti
.endc
.end
