Start-up final values at time zero
==================================

The start-up row read 50 us (the record length) at tt and ss_cold against
its 20 us, while the waveforms settled in 14.5 and 15.4 us.

Cause: the bench took its final values from an op of the deck with the
ramped supply. The op did not converge by gmin or source stepping at those
corners, and ngspice fell back to a transient from the sources' values at
time zero, where VDD and the late IREF are off. The final values were then
VDD = 0 V and VREF = 15 mV, and no waveform ever settled on them.

Fix: a third receiver on a plain DC supply and DC IREF gives the final
values, and both ramped receivers are judged against it. The bench reads
14.5 us at tt.
