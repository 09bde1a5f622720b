R_REF retrimmed in segments
===========================

R_REF was one rppd strip of 2 um by 457 um (59.4 kOhm), which set VREF to
599.4 mV at tt with the conveyors' 40 uA on it. Drawn as ten segments with
a dummy at each end, it gains nine more pairs of contact heads, about
17.5 Ohm each at 2 um in the kit's model, and VREF would rise by about
3 mV.

Fix: ten segments of 45.5 um (455 um in all). The bias_block bench reads
VREF at 599.9 mV at tt on the schematic and 600.0 mV on the extracted
layout.
