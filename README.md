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

The figures below come from one run of `.ci/run` on a clean clone of commit 2393ba9 (`signoff run signoff/vasel.toml`, whole), on the schematic with estimated junction areas and wire loads. Rows marked *signoff sim* were read from `signoff sim signoff/vasel.toml BENCH` runs of the same benches and cells at each corner, because that CI run had not reached them when this table was written. The ripple bench of that commit ran 1.75 ms with 50 us windows; it now runs 1.5 ms with 25 us windows, each RRL-on window still opening six RRL time constants after enable at ss_cold. Nothing here is drawn or extracted yet, and nothing comes from a model. A row marked *open* stands in `signoff/pending` with its reason.

The specification's rows gave the following.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| func_tt, func_corners: settled full-scale error, both ranges, RRL on, code 8 (%) | 1.5 max | 0.135 | 0.521 | 0.524 | met |
| noise_g80: white noise at gain 80, 20 kHz, .noise estimate (nV/rtHz) | 30 max | 18.43 | 18.16 | 18.77 | met, stretch (20) met |
| gain_err_g80: after trim, full span, nominal sample (%) | 0.5 max | 0.109 | 0.239 | 0.665 | open: the ff_hot run slipped 121 chopper periods |
| gain_err_g16: after trim, full span, nominal sample (%) | 0.5 max | 0.018 | 0.073 | 0.092 | met |
| pm_g16: main loop at gain 16, 20 pF per output (deg) | 50 min | 88.9 | 89.1 | 88.7 | met |
| pm_cmfb: output common-mode loop (deg) | 50 min | 108.1 | 107.2 | 111.3 | met (signoff sim) |
| pm_rrl: ripple reduction loop, worse range (deg) | 60 min | 85.5 | 85.8 | 86.6 | met (signoff sim); its slip row is open |
| startup: bias within 5% after AVDD ramps of 1 us and 1 ms (us) | 50 max | 1.64 | 2.13 | 1.38 | met (signoff sim) |
| idd: supply current, whole chopper periods (uA) | 300 max | 164.5 | | | met (signoff sim) |

The figures of the mismatch run (ten fixed-seed samples) are the following.

| Row | Limit | Samples | Worst | Status |
|---|---|---|---|---|
| offset_rrl_on: input-referred offset, RRL on, worse range (uV) | 50 max | 10 at tt | 134 (tt sample 1) | open |
| ripple_reduction: RRL off over RRL on at 40 kHz, worse range (dB) | 30 min | 10 at each corner | -33.3 (ff_hot sample 7, a run whose divider slipped), 4.8 at tt (sample 7) | open |
| gain_err_g80_mc: after trim, full span (%) | 0.5 max | 10 at tt | 0.129 (tt sample 2) | met |
| gain_err_g16_mc: after trim, full span (%) | 0.5 max | 10 at tt | 0.184 (tt sample 7) | met |

The noise figure is a .noise estimate with the choppers held in phase 1 and the RRL off. The channel term of every held switch in deep triode is replaced by 4kT times its conductance (the raw figure, with the kit's negative channel terms, reads about 1 nV/rtHz lower). The offset and ripple rows miss because of a step that CH1 and CH1F edge charge leaves on the outputs at every chopper edge. The RRL cannot null it, so the RRL-on ripple has a floor of about 190 to 850 uV at 40 kHz, and the sample with the smallest offset reduces its ripple by only 4.8 dB. The divide-by-two slips chopper periods at the default reltol in several runs (most at ff_hot). Each bench that runs the choppers counts the slips, and a row of its own holds the count at zero.

The output of the func bench at tt is shown in `doc/func_tt.png`.

## 4 Getting started

The two commands below do all the set-up on a fresh machine with the kit, ngspice and signoff installed. Each makes a Python environment in `build/venv` and builds the gm/ID tables first.

| Command | What it does |
|---|---|
| `make func` | the main job: the func bench at tt (power-up, full scale in both ranges, a range change, RRL on), with a plot of the output in `doc/func_tt.png` |
| `make test` | the tests: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list |

While working, `make sim BENCH=ripple CORNER=ss_cold` runs one bench at one corner.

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
