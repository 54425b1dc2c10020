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

gm12 is simulated from its capacitance-only extraction in every bench, and every other block from its schematic with estimated junction areas, wire loads, wells and MIM bottom plates. Mismatch rows hold ten fixed-seed samples. The design of this tree has not yet had one whole `signoff run` of its own outside CI, so each figure below names the run that made it, from the runs in the following table. The clean-clone `.ci/run` of commit d01331a, with the same cells, ran every row and met or listed each except pm_rrl. It could not read pm_rrl because the RRL now crosses over above the bench's upper tone at tt and ff_hot. The rrl_loop bench has since gained a third tone at 7.5 kHz (run F).

| Run | Cells | What was run |
|---|---|---|
| A | this tree (commit 458c238) | `signoff sim` of ripple at tt and ss_cold, func at ss_cold and ff_hot, rrl_ie at ff_hot, trim at ss_cold |
| B | 9dd31a6, the split Miller capacitors with the earlier rrl cell | core configuration at tt, core_loop and core_inner at ss_cold and ff_hot, loop and cmfb at three corners, func and ripple at tt |
| C | 98df49b, the present Gm3 and CB1 with the earlier fcsum, outab and Gm4 | rrl configuration and rrl_ie at three corners, startup at three corners, rrl_loop at three corners, noise at tt |
| D | 14d9675, the present Gm4 and range hold with the earlier fcsum, outab and Gm3 | func at tt, rrl_loop at ss_cold, noise at tt, the rrl rows at tt, clkgen guard at three corners |
| E | 6a519bd, the whole `signoff run` of the earlier design (44 minutes) | rows not run since on a changed block |
| F | this tree, with the rrl_loop bench at three tones | rrl_loop at tt, ss_cold and ff_hot |

The specification's rows gave the following.

| Row | Limit | Least | Worst | Where | Run | Status |
|---|---|---|---|---|---|---|
| func_tt, func_corners: settled full-scale error, both ranges, RRL on, code 8 (%) | 1.5 max | 0.242 | 0.835 | ss_cold | A (tt: 0.158, D) | met |
| noise_g80: white noise at gain 80, 20 kHz, .noise estimate (nV/rtHz) | 30 max | | 18.70 | tt | D | met, stretch (20) met; other corners from E (18.59 at ff_hot) |
| offset_rrl_on: input-referred offset, RRL on, ten samples at tt (uV) | 50 max | 0.65 | 34.4 | tt sample 2 | A | met |
| ripple_reduction: RRL off over RRL on at 40 kHz, ten samples at each corner (dB) | 30 min | | 38.6 | ss_cold sample 8 | A (41.1 at tt on sample 8, A; 37.1 at ff_hot on sample 8, B) | met, stretch (45) missed on 2 of 20 runs |
| gain_err_g80: after trim, nominal sample (%) | 0.5 max | 0.113 | 0.256 | ff_hot | E (0.179 at ss_cold, A) | met |
| gain_err_g16: after trim, nominal sample (%) | 0.5 max | 0.002 | 0.126 | ss_cold | E (0.124 at ss_cold, A) | met |
| gain_err_g80_mc, gain_err_g16_mc: after trim, ten samples at tt (%) | 0.5 max | | 0.155, 0.142 | samples 10 and 8 | E | met |
| pm_g16: main loop at gain 16, 20 pF per output (deg) | 50 min | | 88.5 | ff_hot | B | met |
| pm_cmfb: output common-mode loop (deg) | 50 min | | 90.2 | tt | B | met |
| pm_rrl: ripple reduction loop, worse range (deg) | 60 min | | 86.3 | ff_hot | F (crossover 2.80 to 5.14 kHz) | met |
| startup: bias within 5% after AVDD ramps of 1 us and 1 ms (us) | 50 max | 1.38 | 2.14 | ss_cold | C | met |
| idd: supply current, whole chopper periods (uA) | 300 max | | 165.1 | tt | E (the rrl cell draws 2 uA more since) | met |
| model_ripple | 3 dB | | | | | open, the model is not built |

The divider slipped no chopper period in any of these runs (rows `chopper_*`), at the default reltol. The project's own rows gave the following.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| fold_cascode_margin: fold-cascode VDS - VDSAT at full scale (V) | 0.03 min | 0.043 | ff_hot | A | met |
| ripple_after_range: ripple 0.5 ms after a range change (uV) | 11 max | 0.84 | ff_hot | A (0.37 at ss_cold, A; 0.68 at tt, D) | met |
| startup_output_cm, startup_gm3_output_cm, startup_gm3_input_cm (us) | 50, 100, 100 max | 35.9, 69.3, 84.1 | ss_cold | C | met |
| rrl_error_current: integrator error current, clocked by clkgen, ten samples (pA) | 5 max | 4.35 | ff_hot sample 1 | A (3.18 at tt, 2.12 at ss_cold, C) | met |
| clockstop_output: output while CLK stops for 1 ms (V) | 1.94 max | 4.1e-6 | tt | E | met |
| clockstop_watchdog: last CHOP edge to the RRL off (us) | 75 max | 47.9 | ss_cold | E | met |
| clockstop_restart: Cint voltage before CLK runs again (mV) | 5 max | 1.1e-10 | ss_cold | E | met |
| core_edge_step_mismatch: output step at each chopper edge, chopped current nulled (uV) | 10 max | 133 | tt sample 9 | B | open |

Three changes closed the precision rows. Each Miller capacitor is split between the NMOS and PMOS cascode sources in the ratio of their gm, which cut the step at every chopper edge to 23 to 237 uV on ten tt samples (`doc/failures/core_edge_step.rst`). Gm4 reads the voltage across Cint with a pair on each plate, so the step that finite gm3 leaves on both plates at every CH3 edge no longer reaches CH2 as an offset (`doc/failures/rrl_offset_demodulation.rst`). Gm4 at 16 uS a pair settles the RRL before a range change (`doc/failures/rrl_range_hold.rst`). In run A the RRL-on ripple at tt is 0.6 to 31.3 uV. The ripple bench runs at reltol 1e-4, the setting that agreed within 1 uV with reltol 1e-5 (`doc/ripple_tolerance.rst`).

`doc/ripple_fold_tt.png` and `doc/ripple_fold_tt_after.png` show the folded RRL-on output of two tt samples of the first cut and of run E, before these changes. The block configurations `signoff/support.toml` and `signoff/gm12.toml` ended in SIGNOFF PASS with their faults caught in the clean-clone CI run of commit 20ca400. The crossings of every block's shortest bench were met on the cells of 6a519bd (`doc/crossings.rst`) and were not run again since. The output of the func bench at tt is shown in `doc/func_tt.png`, and the drawn gm12 in `doc/gm12_layout.png`.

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
