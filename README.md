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

Every figure below comes from one run, the clean-clone `.ci/run` of commit 7a570ea (38 minutes of wall time, 262 ngspice CPU-minutes on 8 cores). The same run of commit 557c994, with the same cells and benches, gave the same figures. In every bench gm12 is simulated from its capacitance-only extraction and every other block from its schematic with estimated junction areas, wire loads, wells and MIM bottom plates. Mismatch rows hold ten fixed-seed samples. Every transient bench runs at the default reltol and a 200 ns largest step, which agrees within 0.5 uV with reltol 1e-5 on the ripple of the smallest-offset sample (`doc/ripple_tolerance.rst`).

The specification's rows gave the following at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| func_tt, func_corners: settled full-scale error, both ranges, RRL on, code 8 (%) | 1.5 max | 0.170 | 0.835 | 0.243 | met |
| noise_g80: white noise at gain 80, 20 kHz, .noise estimate (nV/rtHz) | 30 max | 18.67 | 18.35 | 19.02 | met, stretch (20) met |
| offset_rrl_on: input-referred offset, RRL on, ten samples (uV) | 50 max | 17.21 (sample 6) | | | met |
| ripple_reduction: RRL off over RRL on at 40 kHz, worst of ten samples (dB) | 30 min | 41.25 (sample 8) | 37.65 (sample 8) | 44.25 (sample 8) | met, stretch (45) missed on 3 of 30 runs |
| gain_err_g80: after trim, nominal sample (%) | 0.5 max | 0.117 | 0.178 | 0.259 | met |
| gain_err_g16: after trim, nominal sample (%) | 0.5 max | 0.016 | 0.124 | 0.001 | met |
| gain_err_g80_mc: after trim, worst of ten samples (%) | 0.5 max | 0.148 (sample 10) | | | met |
| gain_err_g16_mc: after trim, worst of ten samples (%) | 0.5 max | 0.154 (sample 8) | | | met |
| pm_g16: main loop at gain 16, 20 pF per output (deg) | 50 min | 88.71 | 88.82 | 88.55 | met |
| pm_rrl: ripple reduction loop, worse range (deg) | 60 min | 86.92 | 87.37 | 86.35 | met |
| pm_cmfb: output common-mode loop (deg) | 50 min | 90.18 | 90.17 | 90.86 | met |
| startup: bias within 5% after AVDD ramps of 1 us and 1 ms (us) | 50 max | 1.64 | 2.10 | 1.38 | met |
| idd: supply current, whole chopper periods (uA) | 300 max | 166.8 | | | met |
| model_ripple: model against transistors (dB) | 3 max | | | | open, the model is not built |

The trim chose code 8 on six of the thirteen trim runs, 9 on five, and 10 and 11 on one each. Over the thirty ripple runs the 40 kHz ripple at gain 80 is 0.72 to 36.96 uV with the RRL on (the largest on ff_hot sample 8) and 871 to 22717 uV with it off. The project's own rows in `signoff/vasel.toml` gave the following.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| chopper_*: chopper periods slipped in func, ripple, trim, rrl_loop, idle and clockstop, every run | 0 max | 0 | 0 | 0 | met |
| ripple_after_range: 40 kHz ripple 0.5 ms after a range change (uV) | 11 max | 0.034 | 0.549 | 0.163 | met |
| fold_cascode_margin: fold-cascode VDS - VDSAT at full scale (V) | 0.03 min | 0.288 | 0.483 | 0.043 | met |
| startup_output_cm (us) | 50 max | 16.2 | 21.6 | 8.0 | met |
| startup_gm3_output_cm (us) | 100 max | 60.0 | 68.9 | 50.7 | met |
| startup_gm3_input_cm (us) | 100 max | 72.9 | 83.5 | 61.7 | met |
| clockstop_output: output while CLK stops for 1 ms (V) | 1.94 max | 6.5e-6 | 2.9e-6 | 1.7e-6 | met |
| clockstop_watchdog: last CHOP edge to the RRL off (us) | 75 max | 36.6 | 47.9 | 29.9 | met |
| clockstop_restart: Cint voltage before CLK runs again (mV) | 5 max | 1.8e-10 | 1.1e-10 | 1.4e-10 | met |

In the same run the block configurations `signoff/support.toml`, `signoff/rrl.toml` and `signoff/gm12.toml` ended in SIGNOFF PASS with their planted faults caught, and `signoff/core.toml` in SIGNOFF OPEN, because the seven edge-charge rows of the mismatch run still miss (10.6 fC and 133 uV worst on tt sample 9, `doc/failures/core_edge_step.rst`). The drawn gm12 is clean in KLayout and Magic DRC and matches its schematic in LVS. The integrator error current rrl_error_current reads 3.74 pA worst (tt sample 5, limit 5 pA).

Three changes closed the precision rows. Each Miller capacitor is split between the NMOS and PMOS cascode sources in the ratio of their gm (`doc/failures/core_edge_step.rst`). Gm4 reads the voltage across Cint with a pair on each plate (`doc/failures/rrl_offset_demodulation.rst`). Gm4 at 16 uS a pair settles the RRL before a range change (`doc/failures/rrl_range_hold.rst`).

The divider's slave keeper is built from long devices, so that no state node of the divider can flip within one time step, and every transient bench runs at the default reltol with no slipped chopper period (`doc/failures/support_clkgen_keeper_flip.rst`).

`doc/ripple_fold_tt.png` and `doc/ripple_fold_tt_after.png` show the folded RRL-on output of two tt samples of the first cut and of the design of commit 6a519bd. The crossings of every block's shortest bench were met on the cells of commit 0ece907 (`doc/crossings.rst`). The output of the func bench at tt is shown in `doc/func_tt.png`, and the drawn gm12 in `doc/gm12_layout.png`.

## 4 Getting started

The two commands below do all the set-up on a fresh machine with the kit, ngspice and signoff installed. Each makes a Python environment in `build/venv` and builds the gm/ID tables first.

| Command | What it does |
|---|---|
| `make func` | the main job: the func bench at tt (power-up, full scale in both ranges, a range change, RRL on), with a plot of the output in `doc/func_tt.png` |
| `make test` | the tests: pytest, the pending list, then `signoff run` on every configuration in `signoff/`, one after another |

While working, `make sim BENCH=ripple CORNER=ss_cold` runs one bench at one corner. Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges (configurations in `crossings/`), and `make ripple-tolerance RUN=<ripple run folder>` runs one ripple run again at reltol 1e-4 and 1e-5 with a 50 ns largest step.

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
