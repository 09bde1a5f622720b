M_TIA out of saturation at full scale
=====================================

OUT falls by Z_T times the photocurrent from a dark level of V_GS(M_TIA),
and M_TIA's drain is OUT while its gate is IN. At ff, 125 C, 2.7 V with wcs
passives the zero bench gave a margin of -105 mV at full scale on the
50 kOhm range, and the 50 kOhm bandwidth fell from 74 to 57 MHz there.

Cause: the full-scale swing (0.5 V, more with wcs resistors) exceeds
M_TIA's threshold where V_T is lowest.

Fix: the flip mirror is 4 to 5, so IN loses I_S/4 in the dark. RF turns
that into 0.25 V on both ranges, because RF I_S is 1 V on each. The dark
output rises by the same amount on both ranges and M_TIA keeps more than
200 mV at the same crossing. The row tia_headroom holds the margin at or
above 0 mV at every corner and in every mismatch sample.
