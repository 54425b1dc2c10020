# Vasel

Vasel is a chopper current-feedback instrumentation amplifier on SKY130 for precision thermistor-bridge readout in the temperature-control loops of lithography and metrology equipment. It reads a dual NTC bridge of 11.4 kohm thermistors and foil resistors (27 mV/C at 1.22 V excitation and 0.6 V common mode) with a gain of 80 over ±24.3 mV or 16 over ±60 mV, chopped at 40 kHz, with an AC-coupled ripple reduction loop (RRL) that nulls the chopped offset. It runs from one 3.0 to 3.6 V supply from -20 to 85 C, and every device is a g5v0d10v5 transistor or a kit resistor or MIM capacitor.

## 1 Block diagram

Two matched PMOS transconductors convert the bridge voltage (Gm1) and a tapped fraction of the output (Gm2) into currents that are subtracted at the fold nodes of a folded-cascode summing stage. The loop forces Gm2 to see the bridge voltage, so the gain is set by the feedback string. The input and feedback choppers (CH1, CH1F) modulate at 40 kHz and the summing stage demodulates at its cascode sources (CH2N, CH2P). The RRL senses the output ripple through Cs, demodulates it (CH3), integrates it on Cint and feeds Gm4 currents back into the fold nodes.

```
            CH1            fold nodes          Miller Cm (cascoded)
 INP ──┬──[><]──► Gm1 ──►┐ ┌──────────────┐   ┌────────────┐
 INN ──┘                 ├►│ fcsum        │──►│ outab      │──► OUTP
                         │ │ CH2N  CH2P   │   │ class AB   │──► OUTN
 fbnet taps ─[><]─► Gm2 ─┘ │ class-AB mesh│   │ CMFB       │     │
            CH1F           └──────▲───────┘   └────────────┘     │
                                  │ Gm4    rrl: Cs ► CB1 ► CH3 ► Gm3/Cint
                                  └──────────────────────────────┘
 fbnet: OUT ─ Rc ─ trim ─ T16 ─ Rb ─ T80 ─ Ra ─ X ─ Rg ─ AVSS (per side, X shared)
 clkgen: CLK/2 ► CHOP ► P1 P2, Q1 Q2 (and complements), static-pin buffers
 bias: constant gm, start-up ► every block
```

Each leaf block is one hand-written SPICE subcircuit in `cells/`, sized from gm/ID tables that `vasel/gmid.py` builds from ngspice sweeps of the kit's devices. The top cell `cells/vasel.spice` only wires the leaves.

## 2 Pins

The digital inputs are AVDD-level CMOS and may change at any time.

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V, ground |
| INP, INN | in | bridge outputs, common mode 0.6 V |
| OUTP, OUTN | out | differential output, common mode AVDD/2, 20 pF each |
| CLK | in | 80 kHz (twice the chopper frequency) |
| RANGE | in | 0 for gain 80 (±24.3 mV), 1 for gain 16 (±60 mV) |
| TRIM3 to TRIM0 | in | gain trim code, 8 is nominal, 0.2% of gain per step |
| RRL_EN | in | 1 enables the ripple reduction loop |

## 3 Results

The figures below come from one `signoff run signoff/vasel.toml` of commit 00eb496's design on this 8-core machine (31 minutes, 224 CPU-minutes), on the schematic with estimated junction areas and wire loads. Nothing here is drawn or extracted yet, and nothing comes from a model. A row marked *open* stands in `signoff/pending` with its reason.

The specification's rows gave the following.

| Row | Limit | Least | Worst | Where | Status |
|---|---|---|---|---|---|
| func_tt, func_corners: settled full-scale error, both ranges, RRL on, code 8 (%) | 1.5 max | 0.135 | 0.524 | ff_hot | met |
| noise_g80: white noise at gain 80, 20 kHz, .noise estimate (nV/rtHz) | 30 max | 18.17 | 18.77 | ff_hot | met, stretch (20) met |
| offset_rrl_on: input-referred offset, RRL on, ten samples (uV) | 50 max | 10.2 | 119.4 | tt sample 8 | open |
| ripple_reduction: RRL off over RRL on at 40 kHz, ten samples at each corner (dB) | 30 min | | -25.8 | ff_hot sample 7 | open (5.1 dB worst at tt) |
| gain_err_g80: after trim, nominal sample (%) | 0.5 max | 0.109 | 0.654 | ff_hot | open |
| gain_err_g16: after trim, nominal sample (%) | 0.5 max | 0.017 | 0.088 | ff_hot | met |
| gain_err_g80_mc, gain_err_g16_mc: after trim, ten samples at tt (%) | 0.5 max | | 0.152, 0.372 | samples 2 and 5 | met |
| pm_g16: main loop at gain 16, 20 pF per output (deg) | 50 min | | 88.3 | ff_hot | met |
| pm_cmfb: output common-mode loop (deg) | 50 min | | 107.2 | ss_cold | met |
| pm_rrl: ripple reduction loop, worse range (deg) | 60 min | | 85.5 | tt | met, its slip row open |
| startup: bias within 5% after AVDD ramps of 1 us and 1 ms (us) | 50 max | 1.47 | 2.24 | ss_cold | met |
| idd: supply current, whole chopper periods (uA) | 300 max | | 164.5 | tt | met |

The startup bench runs with CLK running and the RRL enabled from power-up. Its own rows give 35.3 us for the output common mode and 67.5 us for the Gm3 output common mode (both met), and 124.3 us for the Gm3 input common mode at ss_cold against 100 us (open).

The noise figure is a .noise estimate with the choppers held in phase 1 and the RRL off, and the channel term of every held switch in deep triode is replaced by 4kT times its conductance. The offset and ripple rows miss because of a step that the ripple bench measures at every chopper edge of the RRL-on output, 0.38 to 1.32 mV on the ten samples at tt. The RRL cannot null a step, and the sample with the smallest RRL-off ripple reduces it by only 5.1 dB at tt. The divide-by-two slips chopper periods at the default reltol in several runs (most at ff_hot), and each bench that runs the choppers counts them in a row of its own.

The feedback string's units are now 16 um wide, which gives a tap offset of 10.9 uV sigma at gain 16 over the ten samples (22.4 uV with the former 8 um units), from `signoff sim signoff/support.toml support_fbnet --corner tt`.

The output of the func bench at tt is shown in `doc/func_tt.png`.

## 4 Getting started

The two commands below do all the set-up on a fresh machine with the kit, ngspice and signoff installed. Each makes a Python environment in `build/venv` and builds the gm/ID tables first.

| Command | What it does |
|---|---|
| `make func` | the main job: the func bench at tt (power-up, full scale in both ranges, a range change, RRL on), with a plot of the output in `doc/func_tt.png` |
| `make test` | the tests: pytest, the pending list, then `signoff run` on every configuration in `signoff/`, one after another |

While working, `make sim BENCH=ripple CORNER=ss_cold` runs one bench at one corner. Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges (configurations in `crossings/`), and `make ripple-tolerance RUN=<ripple run folder>` runs one ripple run again at reltol 1e-4 and 1e-5.

## 5 Sign-off

The project needs the sign-off command `signoff`, installed on the machine, which runs the benches at each corner and mismatch sample and holds every figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row of the specification not yet met and every part not yet built, each with its reason.

The configurations are the following.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/vasel.toml` | models | the specification's rows on the whole amplifier, from `signoff/vasel.limits.toml` |
| `signoff/core.toml` | models | block rows of gm12, fcsum and outab (operating point, loop, inner loop, CMFB, transient) |
| `signoff/support.toml` | models | block rows of bias, fbnet and clkgen |
| `signoff/rrl.toml` | models | block rows of the ripple reduction loop |

## 6 Layout of the repository

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell |
| `benches/` | the specification's benches, the fixture around the amplifier, and block benches in `benches/blocks/` |
| `vasel/` | gm/ID tables, measurements, the noise estimate and the trim procedure |
| `tests/` | pytest cases, and planted faults in `tests/faults/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |
