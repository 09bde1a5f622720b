Zero-light difference after the 4 to 5 mirror
=============================================

With the flip mirror at 4 to 5 the zero row gave 51.7 mV at ss_cold and
50.6 mV at ff_cold (mean plus 3 sigma of 30 samples), against 50 mV. The
standard deviation rose from 10 to 13 to 15 mV.

Cause: every error of the replica and the flip mirror reached IN scaled by
1.25. Runs with the kit's mismatch switched off device by device showed the
M3 to M5 offsets as the largest term (9.6 of 11.4 mV at tt), then M4 and
the flip mirror. An offset of V_T costs gm/I times V_T in current, and gm/I
differs between 20 and 100 uA, so it does not cancel between ranges.

First fix: M3 to M5 at 16u/1.2u, M6 and M7 at 3 um and a wider RS switch.
It met the row but cost the 50 kOhm bandwidth 6 MHz at ss_hot.

Fix: the replica is 1 to 1 again, which removes the 1.25 weighting, and
the dark offset comes from the IREF diode through the TIA's own sink. M3 to
M5 are back at 20u/1u, the flip mirror keeps 3 um and the wide RS switch
stays. With the extracted core the zero row reads -37.4 to 33.7 mV at
3 sigma over the five corners (worst at ss_cold), and the core's own row
core_zero_spread reads a standard deviation of 13.3 mV at ff_cold against
its 16.7 mV.
