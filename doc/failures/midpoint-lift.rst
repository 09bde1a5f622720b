Midpoint lifted during the data
===============================

The threshold bench read RXD's switching level 5.4 to 6.3 mV above the
centre of OUT's eye at every corner without mismatch, although the slicer's
static trip sat 0.1 mV from MID. Two causes added up. The input pair's
kicks through 0.5 pF on MID lifted it by about 3 mV, and the detectors'
leaks of about 20 nA, an NMOS for TOP and a PMOS for BOTTOM, did not match,
so MID drifted up by about 2 mV while the holds decayed.

Fix: 2 pF from MID to TOP and to BOTTOM, and no leaks (the midpoint divider
alone decays the holds, 2 x 1 MOhm for about 7 us). The error without
mismatch is now +2.1 to +4.4 mV at the five corners.
