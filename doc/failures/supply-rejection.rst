Supply rejection on the 50 kOhm range
=====================================

With the three blocks extracted, VDD to OUT (dark, 500 fF on PD and on OUT)
read -35.6, -23.7, -11.2 and -0.8 dB at 1, 10, 30 and 100 MHz on the 50 kOhm
range at tt, and -36.2, -28.6, -19.1 and -6.0 dB on the 10 kOhm range. The
data path needs at most -20 dB up to 30 MHz and -10 dB at 100 MHz on both
ranges at every corner, because TOP and BOTTOM follow OUT only slowly and
ripple at OUT reaches the slicer's decision directly.

Cause
-----

Three paths were separated with ideal parts in the extracted chain.

- Conveyors, the largest on the 50 kOhm range. Node D is M3's diode and
  follows VDD. The attempts below show that the current drawn by D's
  capacitance to VSS passes through M3 and is copied by M4 and M5 into IN. The replica
  makes the same current, but its copy reaches IN through the flip mirror,
  which lags (0.92 at -44 deg at 31.6 MHz, 0.60 at -100 deg at 100 MHz), so
  the cancellation fails above about 20 MHz.
- IREF chain, 50 kOhm range. The IREF diode does not follow VDD at high
  frequency, and the ripple on its V_SG passes through nref, times twenty into
  the VB diode and times five into M8 (-18.1 dB at 31.6 MHz and -14.9 dB at
  100 MHz on its own).
- RANGE_ON, 10 kOhm range. The decoder's inverter holds RANGE_ON at VDD, so
  VDD's ripple reaches the gates of the RS switches and the TG (-19.4 dB at
  31.6 MHz and -10.2 dB at 100 MHz on its own).

Fix
---

- bias: xcn, 2 pF from nref to VSS, which puts a pole near 8 MHz in the IREF
  copy to VB. With ideal parts this cut the IREF part to -27.1 dB at 31.6 MHz
  and -22.1 dB at 100 MHz.
- tia: the inverter now drives range_high, and RANGE_ON follows through
  10 kOhm of rppd (two segments) with 1 pF of cap_cmim to VSS. The RC settles
  in about 15 ns. The overload bench reads a range_settle of 155 ns at tt and
  190 ns at ss_hot against 200 ns. Its value without the RC was not
  measured, so how much of the margin the RC costs is still open.

Both are drawn, DRC and LVS clean. The 10 kOhm range now meets the rows at
every corner. VDD to OUT with the drawn filters, dark, in dB:

============  =======  ======  ======  ======  =======
corner        range    1 MHz   10 MHz  30 MHz  100 MHz
============  =======  ======  ======  ======  =======
tt            50 kOhm  -35.2   -24.6   -12.0   +1.4
tt            10 kOhm  -35.9   -34.5   -37.4   -16.5
ss_hot        50 kOhm  -33.2   -22.7   -9.4    +0.6
ss_hot        10 kOhm  -35.2   -34.4   -30.7   -13.4
ss_hot_bcs    50 kOhm  -33.6   -23.9   -11.1   +0.8
ss_hot_bcs    10 kOhm  -35.6   -32.8   -32.5   -15.6
ss_cold       50 kOhm  -34.6   -23.9   -11.4   +2.0
ss_cold       10 kOhm  -36.0   -35.0   -33.8   -15.2
ff_cold       50 kOhm  -35.9   -25.9   -13.9   +1.0
ff_cold       10 kOhm  -36.5   -33.7   -39.7   -18.9
============  =======  ======  ======  ======  =======

The figures include CF at 25 fF (see below). On the 50 kOhm range the
conveyor path remains, and 100 MHz now reads above 0 dB. At tt it was
-0.8 dB before, -0.1 dB with the filters, because the IREF part had partly
cancelled the conveyors' part there, and +1.4 dB with the smaller CF, which
filters less.

Attempts on the conveyor path
-----------------------------

All at tt, 50 kOhm range, at 1, 10, 31.6 and 100 MHz.

- Ideal cascode on M1's drain in both conveyors (the drain held by a source,
  its current copied into D by a CCCS): -35.8, -30.3, -24.8 and -19.7 dB. The
  CCCS also takes M1's drain capacitance off D, which turned out to be most
  of the gain.
- Real NMOS cascode, w=20u l=0.5u in four fingers, gate from an ideal 2.0 V:
  -35.2, -25.3, -13.2 and -1.7 dB. M1's drain sits at 1.11 V, so headroom is
  not the limit (D at 2.41 V, X at 0.57 V on the 50 kOhm range).
- The same cascode at w=5u in one finger, gate at 2.2 V: -35.3, -25.9, -14.7
  and -3.1 dB. A smaller cascode puts less junction capacitance on D and helps
  in proportion, which points to D's capacitance, not M1's output
  conductance.
- M1 and M2 at w=40u l=1u (drawn): -35.1, -23.6, -10.1 and +0.7 dB, and the
  50 kOhm bandwidth at tt fell from 82.8 to 74.7 MHz. A longer M1 adds drain
  capacitance on D and makes it worse.

None of these meets -20 dB at 30 MHz. A fix must cut the capacitance on D
or make the replica's copy reach IN as fast as M5's, for example a faster
flip mirror or a replica path that bypasses it above 20 MHz. This remains
open.

50 kOhm bandwidth with the data path's load
-------------------------------------------

In rx the data path loads OUT with about 350 fF instead of 500 fF, and the
TIA peaks less, so the 50 kOhm bandwidth at ss_hot fell to 65.7 MHz against
the 70 MHz that rx needs. CF went from 4.6 to 4.0 um square (32 to 25 fF).

============  ==============  ==============
corner        350 fF on OUT   500 fF on OUT
============  ==============  ==============
tt            92.7 MHz        94.4 MHz
ss_hot        74.7 MHz        76.1 MHz
ss_hot_bcs    86.6 MHz        88.5 MHz
ss_cold       88.6 MHz        90.3 MHz
ff_cold       110.3 MHz       112.2 MHz
============  ==============  ==============

At ss_hot_bcs with 500 fF the overshoot is 11.5% on the 50 kOhm range and
12.9% on the 10 kOhm range (8.0% and 11.2% before), and the TIA's phase
margins are 70.5 and 59.6 deg.
