IN capacitance of the first TIA floorplan
=========================================

The first drawn TIA carried every net to Metal3 columns at its left edge.
Its extraction put 101.7 fF on IN (19.4 fF to the leg, 28.6 fF to off_b,
24.1 fF to off_ref, 9.7 fF to VB, 4.9 fF to OUT), against the 15 fF that the
schematic had estimated. With it the chain's 50 kOhm bandwidth at ss_hot
fell to 44.0 MHz and the TIA's phase margin rose to 87 deg.

Cause: long parallel Metal2 tracks. The TG's PMOS sat beside M8, so its IN
and leg tracks ran 0.6 um apart across the 90 um row, and the leg follows
OUT on the 50 kOhm range, so that coupling acted as feedback capacitance.
In the offset sink every IN track ran between off_ref and off_b to the
left edge.

Fix: IN rises in one Metal3 column over the middle of the sink array. The
first RF segment, CF, the sink switch and both halves of the TG sit at that
column, the TG's PMOS in its own N-well beside its NMOS. In the sink rows
IN takes the top track, 1 um clear of the others, and ends at the column.
IN now carries 22.4 fF (12.5 fF to VSS), and the 50 kOhm bandwidth at
ss_hot is 66.4 MHz.
