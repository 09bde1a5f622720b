VREF follower margin after extraction
=====================================

The first drawn bias (1 pF on ls, 30 pF damped by 133 Ohm, 4 pF on the
drive node) gave the VREF follower 77.4 deg of phase margin at tt in the
bias_block bench as a schematic. Extracted, the loop bench read 66.7 deg at
tt. Moving the follower and the VB units next to the Metal3 columns cut
VREF_DRIVE from 46 to 32 fF and VREF_SENSE from 14 to 7 fF, but the loop
bench still read 66.5 deg and the bias_block bench 65.2 deg, with the peak
of VREF's impedance up from 140 to 198 Ohm.

Cause: above 0.7 MHz the node zero is joined to the drive node through
xcz, so its capacitance loads the loop as much as the drive node's own.
The extraction put 72 fF on zero. xcz's Metal5 bottom plate lay over the
Metal3 columns, two Metal4 runs and the substrate, and Magic counts the
poly of xrz again beside the body capacitance that the rppd model holds.
We removed the extracted capacitors net by net from the bias_block deck at
tt: without those of zero the margin rose by 6.7 deg, without those of
VREF_DRIVE and VREF_SENSE by 1.1 deg.

Fix:

- xrz is 0.5 um wide instead of 1 um, which quarters its body area
  (+1.5 deg)
- xcz is 2 pF instead of 4 pF, with xrz kept at 110 kOhm. The smaller
  plate alone costs 0.3 to 0.7 deg and halves the bottom plate's
  parasitic (+1.7 deg in all)
- xcz sits beside the columns over xrz alone, and the Metal4 runs of VB and
  VDD rise past it, so zero carries 20 fF and the drive node 23 fF

With the damped plates back at 40 pF (see "Damped VREF decoupling cut too
far") the bias_block bench reads 74.6 deg at tt, 76.6 deg at ss_hot_bcs and
72.4 deg at ff_cold on the extracted bias.
