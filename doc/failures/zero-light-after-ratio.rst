Zero-light difference after the 4 to 5 mirror
=============================================

With the flip mirror at 4 to 5 the zero row gave 51.7 mV at ss_cold and
50.6 mV at ff_cold (mean plus 3 sigma of 30 samples), against 50 mV. The
standard deviation rose from 10 to 13 to 15 mV.

Cause: every error of the replica and the flip mirror reaches IN scaled by
1.25. Runs with the kit's mismatch switched off device by device showed the
M3 to M5 offsets as the largest term (9.6 of 11.4 mV at tt), then M4 and
the flip mirror. An offset of V_T costs gm/I times V_T in current, and gm/I
differs between 20 and 100 uA, so it does not cancel between ranges.

Fix: M3 to M5 at W/L = 13 (16u/1.2u) instead of 20, which lowers the
difference of gm/I between the two currents at nearly the same gate area,
M6 and M7 at 3 um instead of 2 um, and a wider RS switch. The 50 kOhm
bandwidth fell from 80 to 74 MHz at ss_hot. The flip mirror was not made
longer still, because a 4 um mirror raised the step tail at tt to 0.11%.
