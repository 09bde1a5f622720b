Bias top plates breaking TM1.b
==============================

The first drawing of the bias generator failed the kit's DRC with 18
TM1.b errors (TopMetal1 space or notch below 1.64 um) in the damped VREF
plates.

Cause: the damped plates sat 0.6 um apart (MIM.b) on one Metal5 bottom
plate, with 4 um TopMetal1 straps between their top plates. At 58 um the
kit's cmim draws its TopMetal1 only 0.02 um inside the MIM (0.55 um at
20 um), so neighbouring top plates were 0.64 um apart and each strap left
two notches of that width.

Fix: one TopMetal1 sheet covers every plate that carries VREF (xcv and the
damped plates) and the gaps between them, from the first plate's TopMetal1
to the last one's. The kit's DRC and LVS pass, and the project's check of
LU.b and the wide-line spacing reports no violation.
