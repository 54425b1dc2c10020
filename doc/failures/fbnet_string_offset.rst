Feedback string offset at gain 16
=================================

The string carries 13.6 uA per side from the outputs at AVDD/2 to the common
node X at 0.56 V, so the part below the gain-16 tap drops about 68 mV of
common mode. Any side-to-side mismatch of the tap ratio turns that drop into a
differential voltage at the Gm2 gates, which the loop refers to the input and
no chopper removes.

With 8 um units the offset at the gain-16 taps read 22.4 uV sigma over the
ten fixed-seed samples at tt, from -33.7 to +48.2 uV, against the 15 uV that
the offset budget allows the string. The kit's body mismatch of 2.06 %.um and
the contact heads account for it: about 0.074% per 4 kohm unit, which the
units of Ra, Rb and Rc average to 0.033% on the tap ratio.

Every string resistor is now 16 um wide at twice the length, which keeps each
section's resistance and quarters the body mismatch. The gain-16 tap offset
now reads 10.9 uV sigma, from -16.3 to +23.9 uV. The gains at code 8 stay at
80.00 and 16.00, and the sigma of G80/G16 falls from 0.018% to 0.009%. The
string's capacitance to the substrate rises about four times, to about 13 pF
per side spread along 80 kohm by the kit's poly-to-substrate figure.

The figures come from ``signoff sim signoff/support.toml support_fbnet
--corner tt`` (ten samples, schematic) before and after the change; row
fbnet_offset_g16_sigma holds the sigma at 15 uV.
