VB recovery tail
================

The step bench showed OUT 0.2 to 0.6% off its final level 20 ns after each
edge. VB was kicked by 7.7 mV through M8's gate-drain capacitance and
recovered over about 100 ns, because the diode that held it ran at 10 uA.

Fix: bias multiplies IREF by twenty into the PMOS diode at VB (200 uA) and
puts 1.5 pF from VB to VDD. VB now settles within 20 ns of an edge, and the
slow part of the tail is at most 0.02% from 30 ns after an edge.

Status: with CF at 25 fF and all three blocks extracted (the step bench of
the run of commit b2bf2e9), the 50 kOhm range reads 0.42% (ss_hot) and
0.30% (ss_hot_bcs) at 20 ns. That is the chain's own settling, a ring that
passes through 1.2% at 15 ns and 0.18% at 22 ns at ss_hot and is below
0.02% from 25 ns, not a bias node. The 10 kOhm range reads 0.095 to
0.100%. The attempts are listed in "VREF recovery seen through the 4 to
5 mirror", and signoff/pending keeps step_tail_slow_hot open.
