Damped VREF decoupling cut too far
==================================

The first drawn bias carried 30 pF of damped decoupling on VREF (six 5 pF
plates at 133 Ohm) in place of 40 pF at 100 Ohm, which the bias_block bench
had shown to hold the follower's phase margin. With it the step bench at
ss_hot_bcs read an overshoot of 8.79% on the 50 kOhm range and 9.43% on the
10 kOhm range, against 8.62% and 9.28% with the schematic bias.

Cause: the damped plates also hold VREF's impedance peak down near the
follower's crossover, and the main conveyor's Y current steps with the
light. The same capacitors as a schematic with no wire loads read 8.66%
and 9.38%, so 0.1 point of the 10 kOhm overshoot came from the cut alone.

Fix: 40 pF again, as eight 58 um plates at 100 Ohm. As a schematic with
the old wire-load estimates the bias then reads 8.61% and 9.28% at
ss_hot_bcs. Drawn and extracted it reads 8.68% and 9.31%. Removing the
extracted capacitors of VREF_DRIVE, VREF_SENSE and zero from that netlist
brings it to 8.58% and 9.27%, so the rest is the drive node's wiring.
