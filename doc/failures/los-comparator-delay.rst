LOS comparator delay
====================

The first LOS comparator (an NMOS mirror of 6 um by 6 um and a 5 uA second
stage) took about 0.3 us to answer a few millivolts of overdrive. On a
decaying or rising amplitude that delay reads as a level: at tt the assert
was read at 46.9 mV while TOP less BOTTOM fell by 12 mV/us, and the
deassert at 80.3 mV while the amplitude rose by 25 mV/us, so the hysteresis
read 1.68 against the 13/9 of the rppd taps at the time.

Fix: the mirror and the second stage are 6 um by 2 um, and the second stage
runs at 10 uA. The delay is now near 0.1 us, and the benches raise the
amplitude by about 10 mV/us while they look for the deassert. What is left
of the delay still adds 0.01 to 0.08 to the hysteresis that the benches
read, most at ss_hot_bcs, so the chain was changed from 13/9 (read up to
1.50) to 14/10 (read 1.41 to 1.48 on the threshold bench).
