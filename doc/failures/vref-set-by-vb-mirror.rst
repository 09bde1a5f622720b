VREF set through the VB mirror
==============================

After VB was taken from a twenty-times copy of IREF, VREF read 0.675 V at
tt against 0.6 V, 0.632 V at 2.7 V and 0.697 V at 3.6 V, and M8 carried
1.185 mA. With IREF 20% high M4's margin at ss_hot went negative.

Cause: the VREF unit copy was still taken from VB, which now carried the
errors of two mirrors at 0.5 um with unequal V_DS.

Fix: the VREF copy is taken from the IREF diode, and the diode, the copy
and the NMOS mirror of the VB chain are 2 um long. R_REF was trimmed back
to 0.6 V at tt (59.4 kOhm).
