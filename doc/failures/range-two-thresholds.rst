RANGE with two thresholds
=========================

A DC sweep of RANGE lifted OUT from 1.35 to 2.39 V for RANGE between 0.8
and 1.7 V at tt, and a 1 ns falling RANGE edge peaked OUT at 3.15 V.

Cause: the RS switches in both conveyors took RANGE directly and switched
near 0.7 V, while the TIA's leg switched after two inverters near VDD/2.
Between the two thresholds I_S was 100 uA with the 50 kOhm feedback.

First fix: the TIA's decoder drives RANGE_ON to the leg and to both RS
switches. The band shrank but did not go away. The RS switches and the
offset sink's switch conduct once RANGE_ON is a V_T above ground, while the
TG's NMOS has its source at IN (near 1.0 V) and needs RANGE_ON near 1.6 V.
Over about 2 mV of RANGE the inverter chain rests in that window, and OUT
rose by 936 mV at tt. The overload bench missed it with 10 mV steps
(57.7 mV at tt, 554.7 mV at ss_hot).

Fix: the decoder's first stage is a Schmitt trigger (thresholds 1.74 to
2.20 V rising and 0.91 to 1.22 V falling over the corners, within 0.3 and
0.7 VDD), so RANGE_ON is at a rail for every level of RANGE. The overload
bench sweeps RANGE in 1 mV steps up and down, dark and at 5 uA, and solves
the snap point again by its own op. With the old decoder it reads 933.7 mV
at tt, with the Schmitt trigger 0.002 mV. The project row range_mid_level
holds it to 10 mV at every corner.
