M8 in a hundred fingers
=======================

The first drawn TIA drew M8, the 1 mA PMOS load of M_TIA, as 100 units of
2 um x 0.5 um in one PCell of 102 fingers, the unit of the schematic. It
passed its own run, but the extracted chain simulated every finger as a
device: the receiver's netlist grew from about 123 MOS devices to 323, a
hundred of them M8. The loop bench took 72 s a run at tt and up to 500 s at
ff_cold, and the receiver's whole run did not finish in 90 minutes.

Cause: M8 has no matching need beyond its own row. It is a current source
whose copy of VB sets M_TIA's bias, and its units match each other only to
keep their drain currents equal, which a wide finger does as well.

Fix: M8 is 20 fingers of 10 um x 0.5 um (``w=200u ng=20`` in
``cells/tia.sp``) in one PCell with a dummy finger at each end. The extracted
chain has 243 MOS devices, the TIA 9,513 um2 in place of 11,680 um2, and
OUT 43.3 fF in place of 49.9 fF. ``signoff run signoff/tia.toml -j 6``
ends in SIGNOFF PASS, and the chain's 50 kOhm bandwidth at tt rose from
65.2 to 74.3 MHz in the tia_block bench. M8's current at tt reads 0.99 mA
against 1.06 mA, from the wider fingers' edge effects.
