Gm3 common-mode loops oscillated
================================

The early rrl_ie runs gave up to 41 pA of error current over ten mismatch
samples at tt. The waveforms of one sample showed the summing and control
nodes of the integrator swinging together between 0.84 V and 1.33 V. In the
nominal run the first CH3 edge started a ring near 7 MHz that grew into a
limit cycle between 100 and 300 kHz. Its error current stayed near zero only
because that circuit is symmetric.

Above a few tens of kHz Cint ties the summing and control nodes together, so
the output and input common-mode loops drive one node of about 1 pF. The
output loop (17 uS) crossed near 3 MHz, above the 1 MHz pole of its load
diode and load gates. The input loop (15 uS) acts through Cs and CB1, which
lags near 140 kHz, and at that frequency it was as strong as the output
loop.

Each control node now carries 8 pF to AVSS, and the input loop trims only
0.25 uA of each 1 uA CB1 sink (about 4 uS), with the other 0.75 uA from a
fixed mirror. The rrl_cm bench reads the common-mode impedance of the
control nodes from 30 kHz to 30 MHz. Its peaking was about 5 dB with 4 pF
and the full-sink loop, 1 dB with 4 pF and the trimmed sink, and is now 0 dB
at tt and ss_cold and 0.05 dB at ff_hot.

The input loop later took the whole of each sink again, from a 2 uA tail and
a pair at gm/ID 4, so that the summing nodes settle after power-up (Gm3
input common mode slow after power-up, section 4). The peaking is then 0 dB
at tt, ss_cold and ff_hot. With the same sinks and a pair at gm/ID 6 it was
0.35 dB at ff_hot.

The figures are from the block's own bench runs on the schematic; no layout or model of the block existed.
