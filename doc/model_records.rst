====================
Vasel model records
====================

1. Design
=========

The real-number model describes the amplifier block by block in
SystemVerilog (Gm1 and Gm2 behind their choppers, the fold-node sum with the
CH2 demodulator and the edge charge, the Miller integrator with its output
pole and limits, the feedback string with its range tap and trim, and the
RRL), and runs under Icarus Verilog with a 10 ns time step. Its parameters
are measured for one tt sample at 27 C and 3.3 V in ngspice, on the header
and netlist that signoff writes for that sample, so gm12 comes from its
capacitance-only extraction and every other block from its schematic. The
held-clock, ac, capacitor and RRL runs give the loop, offset, edge-charge and
RRL parameters, and chopped runs with the RRL off give the settled gain of
each range, the third-order term and the trim step.

2. Method
=========

``make model-records SAMPLE=N`` runs the records for sample N (0 is the
nominal sample, 1 to 10 are the mismatch samples of the signoff run) in
``build/records/sample_N``, on JOBS cores (3 by default). The block runs
take one core and the gain runs the others, and then the 34 model runs share
the cores. The command writes ``model.params`` and ``report.txt`` in its work
folder and the plots ``doc/model_bridge.png`` and ``doc/model_spectrum.png``.
It exits non-zero with the reason when signoff, ngspice or the model fails,
when a record is missing or garbled, when the chopper or the RRL is not in
the state of the run in a read window, or when a point has not settled.

Each bridge sweep holds nine inputs from -FS to +FS in rising order, with the
RRL enabled from power-up. Every hold is 700 us at gain 80 and 500 us at
gain 16, and the first point has 300 us more. At gain 16 the hold is set by
the RRL rather than by the 9 us main loop, because each output step charges
Cint through Cs and the period mean moves until the RRL has settled again. A
point is the mean output over the last two chopper periods of its hold, and
it is refused when the two periods before differ from it by more than
0.001 % of the full-scale output. The spectra are taken at zero input in
range 80 at code 8, with the RRL on and with it off, over 5 ms that start
1 ms after the clock. The record step is 100 ns for the sweeps and 20 ns for
the spectra.

The figures are defined as follows.

==================  ==========================================================
Figure              Definition
==================  ==========================================================
gain                output at +FS less that at -FS, over 2 FS
gain error          gain over the ideal gain (80 or 16), less 1, in %
linearity           largest distance of a point from the straight line through
                    the -FS and +FS points, in % of the ideal full-scale output
                    (1.944 V at gain 80, 0.96 V at gain 16)
span error          worst of the errors at the eight nonzero inputs, each the
                    output less that at zero input, over the ideal gain times
                    the input, less 1, in %
trim code           the code that the trim procedure chooses from the -FS and
                    +FS points of both ranges at code 8
spectrum line       peak amplitude of the bin of the line in the Hann-windowed
                    FFT of the differential output (the lines fall on bins of
                    200 Hz)
==================  ==========================================================

3. Results
==========

Every figure in this section comes from the model. The run is
``make model-records SAMPLE=8`` on the tree of the commit that adds this
record (6c81ed3 with the model step's changes), corner tt at 27 C and 3.3 V,
mismatch sample 8, with the model's parameters from the schematic with gm12
extracted. Sample 8 has the smallest ripple reduction of the ten tt samples
on transistors. The run took 10.3 minutes of wall time and 24.8 CPU-minutes
on 3 cores, and ``doc/model_bridge.png`` and ``doc/model_spectrum.png`` come
from it.

3.1 Parameters
--------------

The block runs of this sample gave the figures below. The error current of
the integrator comes from the rrl run at reltol 1e-6, which the model bench
of CI leaves out.

========================================  ===============
Figure                                    Value
========================================  ===============
Loop gain and forward gain ratio at fch   80.11
Output at P1 and at P2, clock held (mV)   31.11, -32.93
Edge step at P1 fall, rise (uV)           39.93, 50.62
Null current, both edges (nA)             -41.7, -41.4
Cm, Cs, Cint (pF)                         99.99, 8.00, 40.01
Gm4 (uS)                                  16.18
CB1 imbalance (nA)                        -6.32
Integrator error current (pA)             -2.28
Settled gain, range 80, code 8            80.0287
Settled gain, range 16, code 8            16.0211
Third-order term, range 80, 16 (1/V^2)    -0.0244, +0.0643
Trim step (%)                             0.1892
========================================  ===============

3.2 Bridge sweeps
-----------------

The sweeps gave the figures below at the codes shown. The trim procedure
chose code 8 from the model's own points.

=====  ====  ==========  ==============  ================  ==============
Range  Code  Gain (V/V)  Gain error (%)  Linearity (% FS)  Span error (%)
=====  ====  ==========  ==============  ================  ==============
80     0     78.82017    -1.4748         0.00140           -1.4783
80     4     79.42594    -0.7176         0.00141           -0.7211
80     8     80.03170    +0.0396         0.00143           +0.0396
80     12    80.63747    +0.7968         0.00144           +0.7968
80     15    81.09179    +1.3647         0.00144           +1.3647
16     0     15.78217    -1.3614         0.00856           -1.3828
16     4     15.90347    -0.6033         0.00862           -0.6249
16     8     16.02476    +0.1547         0.00869           +0.1547
16     12    16.14605    +0.9128         0.00875           +0.9128
16     15    16.23702    +1.4814         0.00880           +1.4814
=====  ====  ==========  ==============  ================  ==============

At the chosen code the worse error of the two ranges is +0.1547 % (range
16), which meets the specification's 0.5 % limit. The full table of all
sixteen codes is in ``report.txt`` of the run.

3.3 Output spectra
------------------

The lines of the two spectra are given below.

=======  ===========  ===========  ============
RRL      40 kHz (uV)  80 kHz (uV)  120 kHz (uV)
=======  ===========  ===========  ============
on       3.19         203.0        1.12
off      3589         14.36        393.1
=======  ===========  ===========  ============

The RRL lowers the 40 kHz line by 61.0 dB on the model, against 41.25 dB on
transistors for this sample in the clean-clone CI of 6c81ed3 (3562 uV off and
30.85 uV on in a one-period window). The RRL-off lines agree. The model's
RRL-on line is the one that the model row does not yet hold (section 4). With
the RRL on the 80 kHz line grows to 203 uV. It comes from the CB1 imbalance,
which ramps a triangle across Cint that Gm4 turns into an 80 kHz parabola at
the output, and it falls to 14.4 uV with the imbalance set to zero on the
model. It has not been compared with the transistors.

4. Limits of the model
======================

The known limits of the model are the following.

* Every offset and nonlinearity is carried on Gm1, and Gm2's and the summing
  stage's own terms are zero.
* The third-order term is the range 16 fit. On this sample the range 80 fit
  has the other sign (-0.0244 and +0.0643 per V^2), so the linearity at gain
  80 is not a transistor figure.
* The model's RRL-on 40 kHz line misses the transistors' by 5.3 to 14.9 dB on
  the four tt samples of the model row (failure note Model ripple with the
  RRL on), so the RRL-on lines above are not transistor figures.
* The clock watchdog and the range hold are not measured, so the records keep
  the clock running and the range fixed.
* The model has no noise.
