VREF recovery seen through the 4 to 5 mirror
============================================

At ss_hot_bcs the step bench leaves OUT 0.2 to 0.25% off its final level
20 ns after an edge on the 10 kOhm range, and 0.13% on the 50 kOhm range.
A probe of the chain showed VREF moving by 0.4 mV on each edge and
recovering with a time constant near 400 ns, and OUT following it.

Cause: the main conveyor's Y current changes with the photocurrent, so
VREF sees a 10 uA step. X of both conveyors follows VREF, and since the
replica's current reaches IN multiplied by 1.25 while the main's does not,
a quarter of VREF's error reaches IN through RS. The follower's loop has
its slow pole-zero pair near 360 kHz, which sets the recovery.

Tried: more resistance on the follower's drive node (twice xrz) made the
tail worse (0.28%) and lowered the VREF phase margin to 50 degrees. A
larger flip mirror made the tail worse at tt. A 2 nF ideal capacitor on
VREF only slowed the drift.

Status: open. The tail is listed in signoff/pending as step_tail_slow_hot.
The options left are an offset current into IN that does not come from
VREF (taken from IREF through a ratio switched with RANGE) or a follower
with more loop gain near 1 MHz.
