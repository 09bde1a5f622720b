Flip mirror cascode bias
========================

With VC made once in the bias cell, M6c was out of saturation on the
50 kOhm range at four of the five corners (-65 mV at tt, -156 mV at ss_hot)
and M7c had 3 mV left at ff, 125 C, 2.7 V.

Cause: VC must sit below V_GS6 + V_T6c at 20 uA for M6c and above
IN-side needs for M7c at 100 uA. No fixed VC meets both at every corner.

Fix: VC is made inside ccii_core and follows I_S. A quarter-size copy of
the replica's M5 runs I_S/4 into one unit of M6c on a long unit of M6
whose gate is at VC, so J rests a fixed share of M6's overdrive above the
edge of saturation at either current. The rows flip_cascode_m6c,
flip_cascode_m7c and flip_mirror_m7 hold all three margins at or above
0 mV in every sample. The window that remains is V_T6 less the overdrive of
M6c, smallest at fast and hot.
