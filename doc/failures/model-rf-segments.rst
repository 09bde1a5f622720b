Model fit of a segmented RF
===========================

With RF drawn as ten segments the model bench stopped at every state of the
10 kOhm range: "leg splits into R_TG = -3.77e+03 and R_leg = 1.89e+04 Ohm"
at ss_hot, so the locked model_agreement row had no value.

Cause: the model fitted RF as one conductance beside CF. A single rppd
instance puts half of its own capacitance at each end, which the pi network
takes up exactly, but segments spread it along RF, and over the fit band
(up to 500 MHz) RF then behaves as an RC line. The first-order fit missed
that, and what it missed was subtracted from the 10 kOhm range's feedback
and read as the leg. Taking the leg against the 50 kOhm range's measured
feedback alone made the fit run, but the model's 50 kOhm bandwidth was
then 16% low (56.5 against 67.2 MHz at ss_hot, schematic TIA).

Fix: the model takes RF as a uniform RC line with its own capacitance C_RF,
fitted on a grid of RF C_RF with CF, and puts the line's shunt at each end
of the TIA. The leg is what the 10 kOhm range adds to the 50 kOhm range's
measured feedback. At ss_hot the fit gives C_RF = 58 fF and R_TG = 220 Ohm,
and the model's 50 kOhm bandwidth is 3.0% from the transistors'.

With the TIA extracted, the same fit read R_TG as -410, -135, -167 and
-750 Ohm at tt, ss_hot_bcs, ss_cold and ff_cold. The three leg segments
carry about 14 fF of their own along the leg, whose phase far above the
leg's pole the first-order form takes as a negative series resistance. The
TG (85 to 210 Ohm) is 1 to 2% of the leg. Where the fit reads R_TG below
zero the TG is now taken as a short and the leg fitted as one pole, which
keeps its DC value whole.
