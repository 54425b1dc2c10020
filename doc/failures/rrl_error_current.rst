Integrator error current above its 5 pA budget
==============================================

With the common-mode loops stable, rrl_ie still gave 4 to 18 pA over ten
mismatch samples at tt. The error tracked the Gm3 offset at about 16 pA per
mV. A copy with ideal CB1 loads, and the same 0.65 mV offset set by sizing
instead of mismatch, gave 1.8 pA against 10.4 pA. An AC read of the buffer
node showed 24 nS in the real part, against 0.2 nS with ideal loads.

The buffer nodes pass the summing-node voltages to the loads, so a
conductance there draws g times the Gm3 offset from the integrator (half of
it per side). The load cascodes (W 2, L 2) had their gates one diode below
AVDD, which left them 1.8 V of VSD. At that VSD the kit model gives 3.5 nA of
impact-ionization current from drain to well, and its slope is the 24 nS.
The channel current of the cascode did not move at all, so the device's own
gds did not show it.

The cascode gates now sit on IP_RRL, one VGS below the buffer nodes, which
leaves the cascodes 1.4 V of VSD. They grew to W 8, L 4 (gm/ID 11) and the
buffer nodes to 16 fF. rrl_ie now gives 0.2 to 3.4 pA over ten samples at
tt, 0.02 to 2.8 pA at ss_cold and 0.3 to 4.9 pA at ff_hot. The remaining
part tracks the offset at about 3 to 4 pA per mV, mostly through the buffer
node capacitance and CB1, which passes the offset into Cs reduced only by its
own gain of about 300. A CB1 at L 16 made this worse (58 fF seen at 40 kHz
instead of 35 fF), because its gm fell faster than its gds.

An early bench error gave the P1 phase 40 ns more high time than P2. The DC
mismatch between each CB1 load and its sink (up to 16 nA over the samples)
then leaks into the integrator as that current times the high-time
difference over the period, 0.6 pA per ns at 16 nA. The clocks from clkgen
must therefore keep the P1 and P2 high times equal within about 1 ns.

The figures are from the block's own bench runs on the schematic; no layout or model of the block existed.
