VREF recovery seen through the 4 to 5 mirror
============================================

At ss_hot_bcs the step bench left OUT 0.2 to 0.25% off its final level
20 ns after an edge on the 10 kOhm range, and 0.13% on the 50 kOhm range.
A probe of the chain showed VREF moving by 0.4 mV on each edge and
recovering with a time constant near 400 ns, and OUT following it.

Cause: the main conveyor's Y current changes with the photocurrent, so
VREF sees a 10 uA step. X of both conveyors follows VREF, and since the
replica's current reached IN multiplied by 1.25 while the main's did not,
a quarter of VREF's error reached IN through RS. The follower's loop has
its slow pole-zero pair near 360 kHz, which sets the recovery.

Tried first, without effect: more resistance on the follower's drive node
(the tail rose to 0.28% and the VREF phase margin fell to 50 degrees), a
larger flip mirror (worse at tt), and a 2 nF ideal capacitor on VREF (it
only slowed the drift).

Fix: the replica is 1 to 1, so VREF's error cancels at IN, and the dark
offset that the 4 to 5 mirror gave comes from the IREF diode instead (see
"M_TIA out of saturation at full scale"). With the extracted core the
10 kOhm range's tail is at most 0.03% and the slow part of the 50 kOhm
range's tail at most 0.02% from 30 ns on.

Still open: the 50 kOhm range reads 0.21% (ss_hot) and 0.26% (ss_hot_bcs)
at 20 ns, from the chain's own ring near 125 MHz. The changes tried against
it in the step bench were:

- VB's diode at twenty times IREF with 1.5 pF, kept, which removed the
  slow part but not the ring
- a larger VC capacitor
- R4 four times longer (10 to 40 um), kept, which damps the conveyor's mode
- CF at 4 and 4.5 um square in place of 3.5 um

None brought the 20 ns figure under 0.1% at ss_hot_bcs. That needs a chain
that settles faster at slow corners, more bandwidth at the same peaking.
signoff/pending keeps it as step_tail_slow_hot.
