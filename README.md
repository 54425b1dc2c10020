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

Every figure below comes from one run, the clean-clone `.ci/run` of commit dd247b6 (47.4 minutes of wall time, 326.6 ngspice CPU-minutes on 8 cores, over the 40-minute and 300 CPU-minute budget, see `signoff/pending`). The figures are the same as in the run of 4cbbd3a, which had the same benches and model, and the transistor figures the same as in the runs of 557c994, 7a570ea and 6c81ed3, which had the same cells. The datasheet is `doc/datasheet.rst`. In every bench gm12 is simulated from its capacitance-only extraction and every other block from its schematic with estimated junction areas, wire loads, wells and MIM bottom plates. Mismatch rows hold ten fixed-seed samples. Every transient bench runs at the default reltol and a 200 ns largest step, which agrees within 0.5 uV with reltol 1e-5 on the ripple of the smallest-offset sample (`doc/ripple_tolerance.rst`).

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
| model_ripple: model against transistors, worse of RRL off and on, four samples (dB) | 3 max | 14.92 (sample 1) | | | missed on 3 of 4 samples, pending after three attempts; RRL off within 0.05 dB (`doc/failures/model_ripple_rrl_on.rst`) |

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
| clockstop_watchdog: CLK held low to the RRL off (us) | 75 max | 36.6 | 47.9 | 29.9 | met |
| clockstop_restart: Cint voltage before CLK runs again (mV) | 5 max | 1.8e-10 | 1.1e-10 | 1.4e-10 | met |
| model_rrl_settling: RRL time constant on the model from the corner's block runs (us) | 100 max | 30.7 | 40.6 | 22.8 | met, its fault (Cs at a quarter) caught |

In the clockstop bench CLK is held low 10.5 us after its last rising edge, the last CHOP edge.

The model bench read the 40 kHz ripple with the RRL off within 0.05 dB of the transistors on the four tt samples, and with the RRL on 0.47 to 4.03 uV against 0.76 to 7.42 uV. In the same run the block configurations `signoff/support.toml`, `signoff/rrl.toml` and `signoff/gm12.toml` ended in SIGNOFF PASS with their planted faults caught, and `signoff/core.toml` in SIGNOFF OPEN, because the seven edge-charge rows of the mismatch run still miss (10.6 fC and 133 uV worst on tt sample 9, `doc/failures/core_edge_step.rst`). The drawn gm12 is clean in KLayout and Magic DRC and matches its schematic in LVS. The integrator error current rrl_error_current reads 3.74 pA worst (tt sample 5, limit 5 pA).

Three changes closed the precision rows. Each Miller capacitor is split between the NMOS and PMOS cascode sources in the ratio of their gm (`doc/failures/core_edge_step.rst`). Gm4 reads the voltage across Cint with a pair on each plate (`doc/failures/rrl_offset_demodulation.rst`). Gm4 at 16 uS a pair settles the RRL before a range change (`doc/failures/rrl_range_hold.rst`).

The divider's slave keeper is built from long devices, so that no state node of the divider can flip within one time step, and every transient bench runs at the default reltol with no slipped chopper period (`doc/failures/support_clkgen_keeper_flip.rst`).

`doc/ripple_fold_tt.png` and `doc/ripple_fold_tt_after.png` show the folded RRL-on output of two tt samples of the first cut and of the design of commit 6a519bd. The crossings of every block's shortest bench were met on the cells of commit 0ece907 (`doc/crossings.rst`). The output of the func bench at tt is shown in `doc/func_tt.png`, and the drawn gm12 in `doc/gm12_layout.png`.

## 4 Trim procedure

The gain is trimmed once for each part, at 27 C and 3.3 V, through the four TRIM pins. With code 8 applied, the bridge is set to -FS, 0 and +FS in each range (±24.3 mV at gain 80, ±60 mV at gain 16), and the differential output is averaged over the last two chopper periods of each point. The zero point takes no part in the choice. The gain of a range is the output difference over the input difference, so the output offset drops out of it. The chosen code is the one whose designed step of 0.2% leaves the smaller error in the worse of the two ranges, and a tie goes to the code nearer 8. The code is then held at every corner. The trim bench of `signoff/vasel.toml` runs this procedure on the nominal sample at every corner and on the ten mismatch samples at tt, and then measures the span at -FS, 0 and +FS at the corner with the code held. At tt the trim runs are the conditions of the corner, so where the code is 8 they are also the span runs. The gain error rows of section 3 hold that measurement.

`make trim SAMPLE=N` runs the procedure alone on one sample at tt and prints what the chosen code leaves. SAMPLE 0 is the nominal sample, with mismatch off, and 1 to 10 are the mismatch samples that signoff runs as tt_sample_1 to tt_sample_10 (`.option seed=N` with MC_MM_SWITCH=1). The header (models, seed and corner) and the netlist are written by `signoff sim` for that sample through a bench (trim_setup) that only reads them, so the two trim simulations run on the circuit and sample of the signoff run, with gm12 from its extraction and every other cell from its schematic. The two ranges are simulated at the same time on two cores, in `build/trim/sample_N` (or TRIM_DIR). The command exits non-zero with the reason, and prints no code, when signoff or ngspice fails, when a points file is missing or garbled, when the header is not that of the sample asked for, or when the divider slipped a chopper period.

The printed table holds the following.

| Column | Meaning |
|---|---|
| gain, code 8 | differential output at +FS less that at -FS, over 2 FS |
| -FS, code 8 and +FS, code 8 | error at each bridge point (output over ideal gain times input, less 1), in % |
| -FS, code N and +FS, code N | the same two errors moved by the designed step to the chosen code N |
| span, code N | the larger of the two in magnitude, with its sign |
| trim code | the chosen code N |
| predicted span error, worse range | the span error of the range in which it is larger |

The point errors contain the output offset, which moves the two points in opposite directions, as well as any compression at one end. The code moves both points together, so the difference between them is what no code can remove. The prediction uses the designed step, not the step of the simulated feedback string, and the trim bench's span run is the measurement.

The example below is `make trim SAMPLE=2` on the cells of commit 6c81ed3 and the three-point trim runs of this tree, which simulated tt sample 2 on the schematic with gm12 extracted in about 2 minutes of wall time on two cores.

```
    range  gain, code 8  -FS, code 8  +FS, code 8  -FS, code 11  +FS, code 11  span, code 11
       80      79.56166    -0.4846 %    -0.6113 %     +0.1125 %     -0.0150 %      +0.1125 %
       16      15.92160    -0.4999 %    -0.4802 %     +0.0971 %     +0.1169 %      +0.1169 %

trim code = 11
predicted span error, worse range = +0.1169 % (range 16)
```

Both ranges of this sample are about 0.5% low at code 8, so code 11 is chosen. The two points of range 80 differ by 0.13%, which stays after the trim.

## 5 Getting started

The two commands below do all the set-up on a fresh machine with the kit, ngspice and signoff installed. Each makes a Python environment in `build/venv` and builds the gm/ID tables first.

| Command | What it does |
|---|---|
| `make func` | the main job: the func bench at tt (power-up, full scale in both ranges, a range change, RRL on), with a plot of the output in `doc/func_tt.png` |
| `make test` | the tests: pytest, the model's self-checking testbench, the pending list, then `signoff run` on every configuration in `signoff/` |

While working, `make sim BENCH=ripple CORNER=ss_cold` runs one bench at one corner. Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges (configurations in `crossings/`), `make ripple-tolerance RUN=<ripple run folder>` runs one ripple run again at reltol 1e-4 and 1e-5 with a 50 ns largest step, `make trim SAMPLE=N` runs the trim of one sample (section 4), `make model-check` runs the model's self-checking testbench in Icarus Verilog, and `make model-records SAMPLE=N` runs the bridge sweeps and output spectra on the model with the parameters of one tt sample (`doc/model_records.rst`).

## 6 Sign-off

The project needs the sign-off command `signoff`, installed on the machine, which runs the benches at each corner and mismatch sample and holds every figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row of the specification not yet met and every part not yet built, each with its reason.

The configurations are the following.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/vasel.toml` | models | the specification's rows on the whole amplifier, from `signoff/vasel.limits.toml` |
| `signoff/core.toml` | models | block rows of gm12, fcsum and outab (operating point, loop, inner loop, CMFB, transient) |
| `signoff/support.toml` | models | block rows of bias, fbnet and clkgen |
| `signoff/rrl.toml` | models | block rows of the ripple reduction loop |
| `signoff/gm12.toml` | analog | the drawn gm12: DRC, LVS, extraction, its transconductance ratio and edge charge, and a layout fault |

## 7 Layout of the repository

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top cell |
| `layout/` | the gdstk script that draws gm12 |
| `benches/` | the specification's benches, the fixture around the amplifier, and block benches in `benches/blocks/` |
| `model/` | the real-number SystemVerilog model, one module a block, and its testbenches |
| `vasel/` | gm/ID tables, measurements, the noise estimate, the trim procedure, the model's parameter runs and bench, and the model records |
| `tests/` | pytest cases, and planted faults in `tests/faults/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, records and notes on design failures |
