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

The input stage gm12 (both pairs, their dummies, CH1 and CH1F) is drawn by `layout/gm12.py` as common-centroid rows in source-tied n-wells, shown in `doc/gm12_layout.png`. Every bench simulates its capacitance-only extraction in place of its schematic, and its tail mirror stays a schematic cell (`cells/gm12_tail.spice`). The other blocks are simulated from their schematics, which carry estimated wire loads, wells and MIM bottom plates.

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

The figures below come from one `signoff run signoff/vasel.toml` of commit 6a519bd's design on this 8-core machine (44 minutes of wall time). gm12 is simulated from its capacitance-only extraction in every bench, and every other block from its schematic with estimated junction areas, wire loads, wells and MIM bottom plates. Mismatch rows hold ten fixed-seed samples.

The specification's rows gave the following.

| Row | Limit | Least | Worst | Where | Status |
|---|---|---|---|---|---|
| func_tt, func_corners: settled full-scale error, both ranges, RRL on, code 8 (%) | 1.5 max | 0.140 | 0.635 | ss_cold | met |
| noise_g80: white noise at gain 80, 20 kHz, .noise estimate (nV/rtHz) | 30 max | 17.86 | 18.59 | ff_hot | met, stretch (20) met |
| offset_rrl_on: input-referred offset, RRL on, ten samples at tt (uV) | 50 max | 3.6 | 90.5 | tt sample 9 | open |
| ripple_reduction: RRL off over RRL on at 40 kHz, ten samples at each corner (dB) | 30 min | | 1.8 | ss_cold sample 8 | open (7.8 dB at tt, 14.8 dB at ff_hot, 20 of 30 runs met) |
| gain_err_g80: after trim, nominal sample (%) | 0.5 max | 0.113 | 0.256 | ff_hot | met |
| gain_err_g16: after trim, nominal sample (%) | 0.5 max | 0.002 | 0.126 | ss_cold | met |
| gain_err_g80_mc, gain_err_g16_mc: after trim, ten samples at tt (%) | 0.5 max | | 0.155, 0.142 | samples 10 and 8 | met |
| pm_g16: main loop at gain 16, 20 pF per output (deg) | 50 min | | 88.4 | ff_hot | met |
| pm_cmfb: output common-mode loop (deg) | 50 min | | 106.0 | ss_cold | met |
| pm_rrl: ripple reduction loop, worse range (deg) | 60 min | | 84.2 | ss_cold | met |
| startup: bias within 5% after AVDD ramps of 1 us and 1 ms (us) | 50 max | 1.40 | 2.14 | ss_cold | met |
| idd: supply current, whole chopper periods (uA) | 300 max | | 165.1 | tt | met |
| model_ripple | 3 dB | | | | open, the model is not built |

The divider slipped no chopper period in any run of any bench (rows `chopper_*`), at the default reltol. The project's own rows in the same run gave the following.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| fold_cascode_margin: fold-cascode VDS - VDSAT at full scale (V) | 0.03 min | 0.043 | ff_hot | met |
| ripple_after_range: ripple 0.5 ms after a range change (uV) | 11 max | 46.8 | ss_cold | open (14.6 at tt, 3.5 at ff_hot) |
| startup_output_cm, startup_gm3_output_cm (us) | 50, 100 max | 35.9, 68.1 | ss_cold | met |
| startup_gm3_input_cm (us) | 100 max | 125.6 | ss_cold | open |
| clockstop_output: output while CLK stops for 1 ms (V) | 1.94 max | 4.1e-6 | tt | met |
| clockstop_watchdog: last CHOP edge to the RRL off (us) | 75 max | 47.9 | ss_cold | met |
| clockstop_restart: Cint voltage before CLK runs again (mV) | 5 max | 1.1e-10 | ss_cold | met |

The edge steps of the RRL-on output, folded over the chopper period, are now 169 to 1224 uV on the ten samples at tt, against 380 to 1320 uV before the fcsum devices were enlarged, and they still set the RRL-on floor. `doc/ripple_fold_tt.png` shows the folded output of two samples before, and `doc/ripple_fold_tt_after.png` the smallest- and the largest-offset samples of this run. The block bench core_edge traces the step to the CH2 overlap and the load mismatch that CH2P hands between the branches (`doc/failures/core_edge_step.rst`).

The block configurations `signoff/support.toml` and `signoff/gm12.toml` end in SIGNOFF PASS with their faults caught. The crossings of every block's shortest bench are met (`doc/crossings.rst`). The output of the func bench at tt is shown in `doc/func_tt.png`, and the drawn gm12 in `doc/gm12_layout.png`.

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
| `signoff/gm12.toml` | analog | the drawn gm12: DRC, LVS, extraction, its transconductance ratio and edge charge, and a layout fault |

## 6 Layout of the repository

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell |
| `layout/` | the gdstk script that draws gm12 |
| `benches/` | the specification's benches, the fixture around the amplifier, and block benches in `benches/blocks/` |
| `vasel/` | gm/ID tables, measurements, the noise estimate and the trim procedure |
| `tests/` | pytest cases, and planted faults in `tests/faults/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |
