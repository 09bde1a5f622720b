Detector attack
===============

In the first detector each hold took most of a microsecond to reach a new
amplitude: 200 ns after PRBS7 light started, BOTTOM still lacked 39 to 51 %
of its final level at every corner, so LOS fell late and RXD was squelched
during the first bits. The rectifier's mirror (4 um by 8 um) was slow and
carried little current once the loop conducted, so each bit lost about
4 ns before any current reached the hold.

A clamp that held the rectifier node just below conduction was tried and
removed: with the hv NMOS's subthreshold slope of about 140 mV a decade,
every clamp shallow enough to help fed the node in DC and shifted TOP by 7
to 150 mV.

Fix: the detector pairs are 20 um by 1 um in four fingers, the mirrors
4 um by 2 um, and the rectified current reaches the hold four times over.
At 200 ns both holds are within 7.2 to 11.1 % of their final levels at the
five corners (block bench), the droop over 15 bits is 2.1 to 3.0 %.
