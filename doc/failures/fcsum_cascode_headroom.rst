NMOS fold cascodes out of headroom at ff_hot
============================================

The NMOS fold cascodes sit between the fold nodes and the gates of the
output NMOS devices. Their gate comes from a half-size replica over a
res_high_po resistor fed with one 2 uA copy of the bias current. The bias
core is a constant-gm cell in weak inversion, so its current is close to
proportional to absolute temperature over the bias resistor, and the fold
nodes sit at that current times a resistor of the same kind. The resistor
corner cancels and the fold nodes rise with temperature. The output NMOS
gate falls with temperature and at the fast corner, so the two meet at
ff_hot.

An operating point of the core with the bias block in place of the ideal
2 uA sources of core_op (a deck outside the project, run at the three
corners, schematic) read the following at zero input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias current
     - Fold nodes
     - Output NMOS gate
     - Cascode VDS - VDSAT
     - Sink VDS - VDSAT
   * - ss_cold
     - 1.46 uA
     - 0.431 V
     - 0.966 V
     - 0.466 V
     - 0.060 V
   * - tt
     - 2.00 uA
     - 0.542 V
     - 0.900 V
     - 0.264 V
     - 0.073 V
   * - ff_hot
     - 2.84 uA
     - 0.691 V
     - 0.836 V
     - 0.009 V
     - 0.084 V

The func bench now prints the smallest VDS - VDSAT of the four fold
cascodes, averaged over whole chopper periods at each full-scale point
(row fold_cascode_margin). Before the change it read -0.003 V at ff_hot
(cascode XMCNP at +FS of range 80) and 0.255 V at tt, with a full-scale
error of 0.524 % at ff_hot against 0.135 % at tt. The core_op bench did not
show it, because its ideal current sources do not rise with temperature.

The sinks and the cascodes share about 0.14 V of spare headroom at ff_hot,
so the fix moves the fold nodes into the middle of it and widens the
cascodes. A first change made them three times as wide (W 66, L 2, gm/ID 18)
with the replica resistor at 268k in place of 275k, and read 0.049 V at
ff_hot. The edge-step work then took the cascodes to W 132, L 4 to cut their
threshold mismatch, with the replica at half their width (W 66, L 4) over
the same 268k. The following
table gives the design as it stands, from the whole run
``signoff run signoff/vasel.toml`` of commit 6a519bd (func bench, nominal
sample, gm12 extracted and the other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cascode margin
     - Full-scale error
   * - tt
     - 0.289 V
     - 0.140 %
   * - ss_cold
     - 0.484 V
     - 0.635 %
   * - ff_hot
     - 0.043 V
     - 0.245 %

The full-scale error at ss_cold did not move, so it has another cause. The
sinks keep about 0.05 V at ss_cold and 0.06 V at ff_hot at zero input. A
larger margin at ff_hot needs either a fold reference that rises less with
temperature or a higher output NMOS gate.

The trim bench of the same run reads a gain error at gain 80 of 0.256 % at
ff_hot (nominal sample, no slipped period), which meets its row. The margin of 0.043
V rests on a rebalanced PTAT fold reference, so it moves with any change to
the bias.
