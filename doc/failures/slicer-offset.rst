Slicer offset and the threshold error
=====================================

The threshold error is the level at which RXD switches, against the centre
of OUT's eye at 2 uA p-p on the 50 kOhm range. Its budget is 5 mV at
3 sigma, which the hv devices' matching makes hard: a PMOS pair needs about
100 um2 a device for 0.7 mV of sigma.

Attempts, each on a block bench of the detector and slicer:

1. Stage 1 with a gain near 1.5 and small NMOS pairs behind it, no
   mismatch: +6.1 mV at ss_hot and +6.3 mV at ss_cold (TOP 9 to 14 mV
   under the peak while BOTTOM was within 2 mV).
2. Larger detector pairs: over 30 seeds at tt a mean of +1.7 mV and a sigma
   of 4.7 mV, of which 4.0 mV the slicer's own offset (stage 1's gain about
   1.5, so stage 2's 10 um by 0.5 um pairs showed through).
3. Stage 1 of 40 um by 1 um in eight fingers, stage 2 of 20 um by 0.5 um
   and a fifth stage: over 30 seeds a sigma of 2.77 mV at tt (midpoint
   1.56 mV, slicer 2.36 mV) and 3.08 mV at ss_hot over 14 seeds, so mean
   plus or minus 3 sigma spans -6.8 to +9.8 mV at tt.

A design review then showed that the threshold bench read only the
midpoint of TOP and BOTTOM, which leaves the slicer's offset out. The bench
now finds the slicer's own threshold along a slow triangle of light after
the data, and that is what the row judges.

Status: open. The row stays in signoff/pending with the best figure of the
last run. The next step is more gain in stage 1 (larger loads or a second
PMOS stage) and larger pairs in stage 2.
