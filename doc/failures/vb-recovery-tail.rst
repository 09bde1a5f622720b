VB recovery tail
================

The step bench showed OUT 0.2 to 0.6% off its final level 20 ns after each
edge. VB was kicked by 7.7 mV through M8's gate-drain capacitance and
recovered over about 100 ns, because the diode that held it ran at 10 uA.

Fix: bias multiplies IREF by twenty into the PMOS diode at VB (200 uA) and
puts 1.5 pF from VB to VDD. VB now settles within 20 ns of an edge. The
step bench prints the tail on both ranges.
