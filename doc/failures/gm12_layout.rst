Drawn gm12: rule errors, a broken bench and unequal gate nets
==============================================================

gm12 is drawn by ``layout/gm12.py`` as two mirrored halves. Each half holds
one pair row (D A B B A A B B A D, four 18.75 um fingers a unit) in its own
source-tied n-well and p+ ring, and the chopper of that pair in a p+ ring on
its left. Three things failed on the way, and a fourth was found by reading
the extraction. Every figure below comes from the drawn layout at tt, with
capacitance-only extraction, unless it is marked as schematic.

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

4. GA and GB were loaded unequally
----------------------------------

The first chopper was one strip, GA |P1| IN |P2| GB |P1| IN |P2| GA. Both end
diffusions were GA, so GA1 had 12 um2 of switch junction and GB1 6 um2, and the
clock lines, which stopped at their last gate, crossed more GA straps than GB
straps. The extraction gave the following couplings into the gate nets of
Gm1 (Gm2 is the mirror image and reads the same).

.. list-table::
   :header-rows: 1

   * - Layout
     - P1B to GA1 (fF)
     - P1B to GB1 (fF)
     - AVSS to GA1 (fF)
     - AVSS to GB1 (fF)
   * - one strip, clock lines to their last gate
     - 1.79
     - 0.64
     - 4.03
     - 5.73
   * - two strips, clock lines across the full width
     - 1.93
     - 0.73
     - 3.79
     - 6.04
   * - two strips, grounded line between P1B and GA
     - 0.74
     - 0.73
     - 5.43
     - 6.47

A P1B edge of 3.3 V through 1.2 fF of difference puts about 4 fC of
differential charge on gates of about 2.4 pF, which is 1.7 mV held through the
dead time and the settling of the next phase. At a gm of 200 uS that is about
7 fC into the fold nodes at every edge, against the 1 fC that a 10 uV output
step allows on 100 pF of Miller capacitance. The second row of the table shows
that the full-width lines alone did not help, because the GA line ran beside
the P1B line in the same metal. The switches now sit in two strips, GA |P1|
IN1 |P2| GB and GB |P1| IN3 |P2| GA, each gate net owns one end diffusion of
each strip (12 um2 on both), the P1 and P1B lines cross five GA and five GB
straps each, and a met2 line on AVSS separates P1B from GA. The remaining 1 fF of
difference to AVSS is left, and a 0.25 V common-mode dip of the gates turns it
into about 0.5 fC at the fold nodes.

The runs behind the table are ``signoff extract signoff/gm12.toml gm12``
after each of the three layouts.
