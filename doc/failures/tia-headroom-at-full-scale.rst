M_TIA out of saturation at full scale
=====================================

OUT falls by Z_T times the photocurrent from a dark level of V_GS(M_TIA),
and M_TIA's drain is OUT while its gate is IN. At ff, 125 C, 2.7 V with wcs
passives the zero bench gave a margin of -105 mV at full scale on the
50 kOhm range, and the 50 kOhm bandwidth fell from 74 to 57 MHz there.

Cause: the full-scale swing (0.5 V, more with wcs resistors) exceeds
M_TIA's threshold where V_T is lowest.

First fix: a 4 to 5 flip mirror took I_S/4 out of IN in the dark, which RF
turns into 0.25 V on both ranges. It raised the zero-light difference past
its limit and let VREF's recovery into IN (see "Zero-light difference after
the 4 to 5 mirror" and "VREF recovery seen through the 4 to 5 mirror").

Fix: the replica is 1 to 1 again, and the TIA sinks a dark offset current
at IN that is copied from the IREF diode, 5 uA on the 50 kOhm range and
24 uA on the 10 kOhm range (the DC feedback seen from IN is 48.3 and
10.0 kOhm). The dark output rises by about 0.24 V on both ranges. In the
signoff run with the extracted core the least M_TIA margin is 258 mV
(ss_hot, 30 samples), and the crossing run gives 200 mV at ff, 125 C, 2.7 V
with wcs passives. The row tia_headroom holds the margin at or above 0 mV
at every corner and in every mismatch sample.
