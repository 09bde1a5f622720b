RF's own capacitance after segmenting
=====================================

RF and R_leg became equal rppd segments of one width so that their ratio
holds in the layout. With RF widened from 1 um to 2 um (ten segments, 384 um
in all) the schematic chain gave 21.0% overshoot on the 50 kOhm range and
15.9% on the 10 kOhm range at ss_hot_bcs, against 15%, and the TIA's phase
margin there fell from 74.6 to 55.6 deg.

Cause: RF's capacitance to the substrate grows with the square of its width
at a fixed resistance, from about 27 fF at 1 um to about 89 fF at 2 um. Along
a line it lowers the feedback's effective capacitance (by about a sixth of
its own) and adds phase, so the TIA peaks where CF alone kept it flat.

First fix: CF from 3.5 to 5.2 um square at 2 um width. Overshoot came back
to 8.6% and 11.1%, but the 50 kOhm bandwidth at ss_hot fell from 72.9 to
63.4 MHz.

Fix: segments of 1.5 um (RF ten of 28.81 um, R_leg three of 26.02 um), CF
4.6 um square (32 fF) and C_leg 4.2 um square (27 fF). The ratio's mismatch
from the resistors stays where the former 1 um RF and 2 um leg had it
(sigma of zt_ratio at ss_cold 0.0197 against 0.0212 over 30 samples). With
the TIA extracted, the chain gives 7.9% and 10.7% overshoot at ss_hot_bcs and
66.4 MHz at ss_hot on the 50 kOhm range.
