Feedback gain moved with the process corner
===========================================

The first string used 20 um units for Ra and Rb and 2 um units for Rc. Its
gain at code 8 read 80.00 at tt, 79.62 at ss_cold and 80.39 at ff_hot, a
spread of about 1% against a budget of 0.03% for resistor ratio drift.

The kit shifts the poly width by 11 nm at the ss and ff corners. That is
0.55% of a 2 um resistor and 0.06% of a 20 um one, so Rc moved against Ra.
The contact heads, which carry no temperature coefficient, added a smaller
temperature term.

Every string resistor is now 8 um wide, and each section has about one head
per 4 kohm (Ra and Rb from 4 kohm units, Rc from eighteen 4 kohm units and
one of 1.7 kohm). The gain at code 8 now reads 80.00, 80.00 and 80.02 at tt,
ss_cold and ff_hot.

The figures are from the block's own bench runs on the schematic; no layout or model of the block existed.
