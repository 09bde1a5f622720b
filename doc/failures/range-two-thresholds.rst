RANGE with two thresholds
=========================

A DC sweep of RANGE lifted OUT from 1.35 to 2.39 V for RANGE between 0.8
and 1.7 V at tt, and a 1 ns falling RANGE edge peaked OUT at 3.15 V.

Cause: the RS switches in both conveyors took RANGE directly and switched
near 0.7 V, while the TIA's leg switched after two inverters near VDD/2.
Between the two thresholds I_S was 100 uA with the 50 kOhm feedback, and
the 4 to 5 flip mirror turns that into a quarter of 100 uA through 50 kOhm.

Fix: the TIA's decoder drives RANGE_ON to the leg and to both RS switches,
so all of them change at one threshold.
