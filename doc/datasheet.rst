=========================================================
Vasel: chopper current-feedback instrumentation amplifier
=========================================================

1. Description
==============

Vasel reads a dual NTC thermistor bridge (11.4 kohm thermistors and foil
resistors, 1.22 V excitation, 0.6 V common mode, 27 mV/C) for the
temperature-control loops of lithography and metrology equipment. Two matched
PMOS transconductors, Gm1 on the bridge and Gm2 on a tap of the output, meet
at the fold nodes of a folded-cascode summing stage, and a class-AB output
stage with cascoded Miller compensation drives a differential output at
AVDD/2. The gain is 80 over ±24.3 mV or 16 over ±60 mV, set by the feedback
string and trimmed in steps of 0.2%.

The input and feedback choppers run at 40 kHz, and the summing stage
demodulates at the sources of its cascodes. A ripple reduction loop (RRL)
senses the chopped offset at the outputs through 8 pF capacitors, demodulates
it, integrates it on Cint and cancels it at the fold nodes with Gm4. The IP
runs from one 3.0 to 3.6 V supply from -20 to 85 C, on SKY130 g5v0d10v5
devices, kit resistors and MIM capacitors only.

Every figure below names whether it comes from the schematic (every block
from its schematic with junction areas, wells, MIM bottom plates and
estimated wire loads, and gm12 from its capacitance-only extraction), from
the drawn gm12 alone, or from the model, and the run that made it. Run A is
the clean-clone CI of commit dd247b6 (``.ci/run``, signoff on every
configuration, model and model_rrl benches included).
Run C is ``make model-records SAMPLE=8`` (``doc/model_records.rst``), tt sample 8.

2. Pins
=======

The digital inputs are AVDD-level CMOS and may change at any time.

==============  =========  =====================================================
Pin             Direction  Function
==============  =========  =====================================================
AVDD, AVSS      supply     3.0 to 3.6 V, ground
INP, INN        in         bridge outputs, common mode 0.6 V
OUTP, OUTN      out        differential output, common mode AVDD/2, 20 pF each
CLK             in         80 kHz, twice the chopper frequency
RANGE           in         0 for gain 80 (±24.3 mV), 1 for gain 16 (±60 mV)
TRIM3 to TRIM0  in         gain trim code, 8 nominal, 0.2% of gain a step
RRL_EN          in         1 enables the ripple reduction loop
==============  =========  =====================================================

3. Operating conditions
=======================

The corners below bound the conditions. The mismatch run holds ten
fixed-seed samples at tt, and the ripple rows run them at every corner.

=========  =======  =========  ===========  =================================
Corner     Process  AVDD (V)   Temp (C)     Resistors and capacitors
=========  =======  =========  ===========  =================================
tt         tt       3.3        27           nominal
ss_cold    ss       3.0        -20          high
ff_hot     ff       3.6        85           low
=========  =======  =========  ===========  =================================

Each output drives 20 pF. The bridge source resistance is 5.7 kohm per side.

4. Electrical characteristics
=============================

The table gives the typical value at tt on the nominal sample and the least
and greatest over the three corners, and over the mismatch samples where the
row runs them. Every figure is from the schematic in run A unless marked.

=================================================  ========  ========  ========  ===========
Characteristic                                     Min       Typ       Max       Limit
=================================================  ========  ========  ========  ===========
Gain error after trim, gain 80 (%)                           0.117     0.259     0.5 max
Gain error after trim, gain 16 (%)                 0.001     0.016     0.154     0.5 max
Full-scale error at code 8, RRL on (%)                       0.170     0.835     1.5 max
Input noise at 20 kHz, gain 80 (nV/rtHz) (1)       18.35     18.67     19.02     30 max
Offset, RRL on, ten samples at tt (uV)                                 17.21     50 max
Ripple reduction at 40 kHz, worst sample (dB)      37.65     41.25     44.25     30 min
Output ripple at 40 kHz, RRL on (uV)               0.72                36.96
Output ripple at 40 kHz, RRL off (uV)              871                 22717
Ripple 0.5 ms after a range change (uV)            0.034               0.549     11 max
Main loop phase margin, gain 16 (deg)              88.55     88.71     88.82     50 min
RRL phase margin, worse range (deg)                86.35     86.92     87.37     60 min
Output common-mode loop phase margin (deg)         90.17     90.18     90.86     50 min
Bias start-up, 1 us and 1 ms ramps (us)            1.38      1.64      2.10      50 max
Supply current at 3.3 V, 27 C (uA)                           166.8               300 max
RRL time constant, model (us) (2)                  22.8      30.7      40.6      100 max
Integrator error current, rrl block (pA)                               3.74      5 max
Clock watchdog, CLK held low to RRL off (us) (3)   29.9                47.9      75 max
Range hold after a RANGE edge (ms)                 0.320               0.320     0.3 min
=================================================  ========  ========  ========  ===========

(1) ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise is an estimate from .noise with the choppers held,
with the channel term of every fully-on NMOS switch replaced by 4kT/Ron.
(2) From the model with the block parameters of each corner, run A.
(3) CLK is held low 10.5 us after its last rising edge, the last CHOP edge.

The model agrees with the transistors on the 40 kHz ripple with the RRL off
within 0.05 dB on the four tt samples of run A. With the RRL on it reads 0.47
to 4.03 uV against 0.76 to 7.42 uV, within the 3 dB of the model row on one
sample and 5.3 to 14.9 dB off on the other three (section 9).

5. Typical curves
=================

The curves below are at tt. ``doc/model_bridge.png`` shows the bridge
transfer and the gain error against input in both ranges on the model
(run C). ``doc/model_spectrum.png`` shows the output spectrum at zero input
with the RRL on and off on the model (run C). Its RRL-on lines are model
figures only (section 9). ``doc/noise_tt.png`` shows the input noise
estimate from 1 to 100 kHz on the schematic (``python3 -m vasel.plot noise``
on the noise bench of ``signoff sim signoff/vasel.toml noise --corner tt``);
below about 10 kHz it is the flicker noise that the held choppers leave in,
which chopping moves to 40 kHz. ``doc/loop_tt.png`` shows the main loop gain
at gain 16 (loop bench, ``signoff sim signoff/vasel.toml loop --corner tt``),
and ``doc/startup_tt.png`` the bias and common modes after AVDD ramps of
1 us and 1 ms (startup bench at tt). ``doc/func_tt.png`` shows power-up, full
scale in both ranges and a range change (func bench at tt).

6. Clock requirements
=====================

CLK runs at 80 kHz with any duty cycle from 40 to 60%. The divider gives the
chopper an exact 50% duty cycle, because any CB1 imbalance reaches Cint
through the difference of the P1 and P2 high times. The clock generator's own
block rows (run A, schematic) are given below.

==================================================  ==========  ==========  =========
Figure                                              Least       Greatest    Limit
==================================================  ==========  ==========  =========
CHOP duty cycle (%)                                 49.994      50.004      49.9-50.1
P1 and P2 high-time difference (ns)                 0.01        0.02        1 max
P1/P2 dead time (ns)                                26.2        42.9        20-50
Q1/Q2 overlap (ns)                                  13.8        21.7        10-30
==================================================  ==========  ==========  =========

The divider starts by itself at power-up, and the RRL stays off until CHOP
runs. When CHOP stops for about two periods the watchdog forces the RRL off
and clears Cint, so the RRL always restarts from zero.

7. Trim procedure
=================

The code is chosen once per part at 27 C and 3.3 V. At code 8 the bridge is
set to -FS, 0 and +FS in each range, and the gain of each range is the output
difference between -FS and +FS over 2 FS, so the offset drops out. The code
whose designed 0.2% step leaves the smaller error in the worse range is
chosen (a tie goes to the code nearer 8) and then held at every corner.
``make trim SAMPLE=N`` runs the procedure on one sample of the tt run and
prints the gains, the errors at both bridge points and the predicted span
error. The README, section 4, gives an example.

8. Layout
=========

The input stage gm12 (Gm1 and Gm2 in their own source-tied n-wells, common
centroid with dummies, mirrored about the block's axis, with CH1 and CH1F) is
drawn by ``layout/gm12.py`` and shown in ``doc/gm12_layout.png``. It is clean
in DRC and matches its schematic in LVS (``signoff/gm12.toml``, run A), and
every bench simulates its capacitance-only extraction.

9. Rows not met
===============

The rows below stand in ``signoff/pending`` with their reasons and best
figures.

=====================================  =====================================================
Row                                    Best figure and reason
=====================================  =====================================================
model_ripple (3 dB max)                RRL off within 0.05 dB. RRL on 1.3 to 14.9 dB, run A.
                                       The transistor RRL-on line is not resolved at the
                                       bench tolerance and the error current per sample is
                                       not in the bench (doc/failures/model_ripple_rrl_on.rst)
core_edge_* (seven block rows)         10.6 fC and 133 uV on tt sample 9 of the core run,
                                       against 1 fC and 10 uV, after twelve attempts
                                       (doc/failures/core_edge_step.rst)
ripple_reduction_stretch (45 dB)       37.65 dB worst (stretch, gates nothing)
CI time                                47.4 minutes and 326.6 CPU-minutes in run A, over the
                                       budget of 40 minutes and 300 CPU-minutes
=====================================  =====================================================
