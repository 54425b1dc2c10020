Drawn gm12: rule errors, a broken bench and unequal gate nets
==============================================================

gm12 is drawn by ``layout/gm12.py`` as two mirrored halves. Each half holds
one pair row (D A B B A A B B A D, four 18.75 um fingers a unit) in its own
source-tied n-well and p+ ring, and the chopper of that pair in a p+ ring on
its left. Four things failed on the way. Every figure below comes from the
drawn layout at tt, with capacitance-only extraction, unless it is marked as
schematic.

1. Rule errors and open nets of the first GDS
---------------------------------------------

The first ``signoff run signoff/gm12.toml --only drc,lvs -j 2`` failed both
checks. KLayout found 4 licon.1 and 8 licon.3 errors and Magic 8 licon.1
errors, all where the chopper ring and the pair ring share a side and both
rings had placed their own column of cuts, so that the cuts overlapped. KLayout
found 426 m1.4 errors and Magic 1808 met1.4 errors, because the met1 straps of
the chopper diffusions started 60 nm inside the far end of each strip and
covered none of its mcons. LVS then found INP, INN, FBP and FBN each missing
two switch terminals.

The shared side now takes its cuts from the pair ring alone, and every strap
covers its whole strip. The next run passed DRC in both decks and LVS (33
devices and 17 nets on each side after merging).

2. core_op could not run on the extraction
------------------------------------------

``signoff sim signoff/core.toml core_op --corner tt -j 2`` stopped with
"no such device or model name m.xgm.xm1a1", on the extraction and on the
schematic alike. The bench read the operating point of the pair devices by
name, and the extraction renames every device. The tail probes still work,
because the tail is the schematic cell gm12_tail, placed as XGM.

The pair margins are now taken from the nodes, as VSD less 0.15 V (five
thermal voltages at 85 C, for a pair at gm/ID 17). On the schematic at tt the
kit gives the pair a VDSAT of 0.072 V and a margin of 1.01 V, so the node form
reads 0.93 V and remains far from the smallest margin of the bench (0.073 V,
the fold sink). The pair current and gm prints were dropped, because the tail
current and the gm12_ratio bench give them.

3. The first ratio bench failed in ngspice
------------------------------------------

The first ``gm12_ratio`` deck stopped with "indexing a scalar (gm2)" and then
with "RHS invalid", because the Gm1 vector belongs to the first ac plot and is
not visible once the second analysis runs. The deck now names it as
``ac1.gm1``.

4. Chopper edges delivered charge through unequal wiring
--------------------------------------------------------

The ``gm12_edge`` bench holds the fold nodes at 0.55 V, feeds the tails with
ideal 24 uA sources, drives P1, P2 and their dummy phases with 10 ns of dead
time, and integrates the difference of the fold-node currents over 5 us after
each edge. On the schematic it reads 7e-8 fC on the nominal sample, since the
two sides are equal, and 0.30 fC sigma over ten mismatch samples at tt. The
first layout read -15.3 fC when P1 opened and +6.5 fC when P2 opened.

The first chopper was one strip, GA |P1| IN |P2| GB |P1| IN |P2| GA. GA1 had
both end diffusions (12 um2 of junction against 6 um2 on GB1), and the clock
lines, which stopped at their last gate, crossed more GA straps than GB straps.
To find which capacitances mattered, pairs of capacitors in the extracted
netlist were set to their mean and the bench run again. Equalising the gate
nets' capacitance to AVSS, S1, S2 and the fold nodes changed the charge by
less than 0.1 fC. Equalising P2B's capacitance to INP and INN moved it from
-1.03 and +3.09 fC to +0.60 and -1.84 fC, because the inputs float during
the dead time and a few femtofarads of difference move them by tens of
millivolts. Each dummy phase ran in met2 beside a gate or input line, and
the strip ends put one gate net next to a dummy phase more often than the
other. The layouts tried are listed below, each with the couplings that
decided it and the charge of the two edges at tt.

.. list-table::
   :header-rows: 1

   * - Layout
     - P1B to GA1, GB1 (fF)
     - P2B to INP, INN (fF)
     - P2B to GA1, GB1 (fF)
     - Edge charge (fC)
   * - one strip, clock lines to their last gate
     - 1.79, 0.64
     - not read
     - not read
     - -15.3, +6.5
   * - two strips, clock lines across the full width
     - 1.93, 0.73
     - not read
     - not read
     - not run
   * - and a grounded line between P1B and GA
     - 0.74, 0.73
     - 1.02, 0.31
     - 0.44, 0.32
     - -1.03, +3.09
   * - and a grounded line between P2B and IN1 from the ring
     - not read
     - 0.29, 0.15
     - not read
     - +0.24, -0.87
   * - and the GB dummies mirrored (taken back)
     - 0.73, 0.73
     - 0.29, 0.15
     - 0.47, 0.32
     - +0.41, -1.36
   * - grounded lines carried to the left edge instead
     - 0.74, 0.73
     - 0.14, 0.15
     - 0.44, 0.32
     - +0.53, -1.83
   * - and the second strip GA |P2| IN3 |P1| GB, GB dummies mirrored
     - 0.73, 0.73
     - 0.14, 0.15
     - 0.40, 0.40
     - +0.04, +0.09

In the final layout each gate net owns one end diffusion of each switch strip,
the GA dummies stand beside a GA end and the GB dummies beside a GB end with
their P2B gates next to the switches, and the dummy phases are separated from
the GA and IN1 lines by met2 lines on AVSS. The edge charge is now 0.09 fC at
every corner (0.091 fC at ff_hot), under the 0.15 fC of the gm12_edge_charge
row. The capacitance of GA1 and GB1 to AVSS still differs by 1.3 fF, which
the bench shows to be harmless.

The figures of the final layout come from ``signoff sim signoff/gm12.toml
gm12_edge -j 2`` and the mismatch figure from the same with ``--schematic
--corner tt --samples 10``. Those of the earlier layouts come from the same
deck run by hand in ngspice on ``signoff extract signoff/gm12.toml gm12`` of
each layout at tt, with reltol 1e-6 (reltol 1e-5 agrees within 0.01 fC).

5. The fold nodes carried unequal capacitance
---------------------------------------------

In the layout above, both rows took their B drains to one bus on the axis and
their A drains to a bus of each half, beside the source bus. The extraction
gave FA 105.3 fF and FB 87.9 fF in all, and 39.9 fF from FA to the two source
nets against 24.4 fF from FB. The sources follow the common mode of the gates,
so an unequal coupling to them turns every common-mode dip of the gates into
a differential current at the fold nodes.

Each half now has a bus beside its source bus and one beside the axis, and the
upper row takes its A drains to the outer bus while the lower row takes its B
drains there. FA and FB now carry 106.3 fF and 106.3 fF, and 32.2 fF each to
the source nets. The edge charge stays at 0.085 and 0.091 fC at tt and ff_hot,
because the bench holds the fold nodes, and the gm12 rows, DRC and LVS pass.
The rows moved 0.5 um apart to make room for the second bus.

6. The ratio bench was limited by its tolerances
------------------------------------------------

After the changes above the extracted block read Gm1/Gm2 = 1.00036 at tt,
1.0000 at ss_cold and 1.0001 at ff_hot, against 1.00012 at every corner on the
schematic. S1 and S2 settled 17 uV apart, although the two halves of the
extraction are the same netlist, and with the bridge and tap resistances made
equal the ratio read exactly 1. The default tolerances of the operating point
were the cause: with reltol 1e-6, vntol 1e-9 and abstol 1e-15 in the deck the
extracted block reads 1.00011 at every corner, and the schematic 1.00012. The
runs are ``signoff sim signoff/gm12.toml gm12_ratio -j 2``, with and without
``--schematic``.
