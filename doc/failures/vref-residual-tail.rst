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

Analysis with the model, once it was built: the ring is the photodiode and
X's own capacitance (556 to 562 fF) against the inductive part of the
conveyor's input impedance, L_in, which the model fits from the core's
block bench at 2.7 uH at tt and 3.9 uH at ss_hot and ss_hot_bcs. Together
they resonate at 129 MHz at tt and 107 MHz at the slow hot corners. As at
any regulated input, L_in is about one over the product of the input
device's gm and the local loop's gain-bandwidth, so it grows as the slow
corner takes gm away. We scaled L_in alone in the model, with every other
parameter as the model bench fitted it for ``make eyes``, and read the
square-wave response of ``chain.square_wave`` 20 ns after the edge:

===========  ======================  ======================  ======================
L_in         tt                      ss_hot                  ss_hot_bcs
===========  ======================  ======================  ======================
as fitted    0.052 %, 87.3 MHz       0.063 %, 70.7 MHz       0.175 %, 82.8 MHz
x 0.7        0.004 %, 90.5 MHz       0.107 %, 73.2 MHz       0.077 %, 87.3 MHz
x 0.5        0.004 %, 91.3 MHz       0.028 %, 73.7 MHz       0.019 %, 90.1 MHz
===========  ======================  ======================  ======================

The model reads the tail lower than the transistors (0.063 against 0.21%
at ss_hot, 0.175 against 0.26% at ss_hot_bcs), so the figures are a guide
to the direction, not a prediction. They say that the tail is the
conveyor's input and not the TIA: scaling the TIA's gm by 1.5 or 2, or CF
by 0.8 or 1.2, in the same way leaves the ss_hot_bcs figure between 0.12
and 0.17%. CF at 1.5 times brings it to 0.05% (0.09% at ss_hot), but drops
the 50 kOhm bandwidth at ss_hot to 55.4 MHz, below the specification's
60 MHz stretch, and CF at 1.3 and 1.65 times its area was tried on the
transistors above without reaching 0.1%. A conveyor with half the input inductance at the
slow hot corners, from a faster local loop, is the repair that the model
points to. It changes the drawn core, so it is left to the next revision
of the core, and the row stays pending.

