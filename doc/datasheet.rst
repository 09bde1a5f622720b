Dual-range photodiode receiver front end
========================================

The front end turns the photocurrent of a plastic-optical-fibre photodiode
into a voltage for a limiting amplifier at up to 100 Mb/s. It is hard IP in
IHP SG13G2, built from sg13_hv MOS devices, rppd resistors and cap_cmim
capacitors. A current conveyor holds the photodiode's cathode at VREF, so the
shunt-feedback TIA behind it never sees the diode's 500 fF. A replica
conveyor sinks the conveyor's standing current at the TIA input, so the dark
output does not move with range. RANGE selects a transimpedance of 50 kOhm
for 0 to 10 uA or 10 kOhm for 0 to 50 uA.

::

                 VDD
                  |
     PD o--X--[ccii main]--------+-----------[tia]------o OUT (500 fF)
           |       |             |  IN      RF 50k      |
          RS      Y|             |    leg + TG (RANGE_ON)
           |       +---VREF---+  +-- dark offset sink (IREF copy)
          VSS              [ccii replica]--[M6/M6c, M7/M7c] sinks I_S at IN
                                 |      \__ VC follows I_S
     IREF o-----[bias]-----VREF, VB         RANGE o--[Schmitt]--RANGE_ON

All three blocks are drawn, each as one matched layout: the conveyor core
(both conveyors, the flip mirror and its cascode bias, 109.9 um by
135.4 um), the TIA (129.0 um by 102.9 um) and the bias generator with its
VREF decoupling (179.4 um by 222.0 um, nearly all of it MIM plates over the
block's own devices). Every figure of the chain below comes from the three
blocks extracted from these layouts.

.. figure:: ccii_core_layout.png
   :width: 60%

   Conveyor core layout, drawn from the GDS that ``make layout`` builds.

.. figure:: tia_layout.png
   :width: 60%

   TIA layout, drawn in the same way.

.. figure:: bias_layout.png
   :width: 60%

   Bias generator layout, drawn in the same way.

Pins
----

======  =========  =========================================================
Pin     Direction  Function
======  =========  =========================================================
PD      in         photodiode cathode, anode at VSS; photocurrent flows out
                   of the pin and the pin is held at VREF (0.6 V)
OUT     out        about 0.24 V above V_GS(M_TIA) in the dark (1.29 V at
                   tt), falling by Z_T times the photocurrent
RANGE   in         CMOS level with hysteresis; low selects 50 kOhm, high
                   10 kOhm
IREF    in         reference current, 10 uA drawn out of the pin
RXD     out        CMOS data on VDDD, high for light, low while LOS is high;
                   drives 1 pF
LOS     out        CMOS flag on VDDD, high while the light's amplitude is
                   below the assert level; drives 1 pF
VDD     supply     2.7 to 3.6 V
VSS     supply     ground
VDDD    supply     RXD and LOS drivers, at VDD's level
VSSD    supply     ground of the RXD and LOS drivers
======  =========  =========================================================

Operating conditions
--------------------

=============================  ===========================  =============
Parameter                      Value                        Unit
=============================  ===========================  =============
Supply                         2.7 to 3.6                   V
Junction temperature           -40 to 125                   C
Photocurrent, RANGE low        0 to 10                      uA
Photocurrent, RANGE high       0 to 50                      uA
Photodiode capacitance         500                          fF
Load on OUT                    500                          fF
IREF                           10                           uA
RANGE thresholds               1.74 to 2.20 rising,         V
                               0.91 to 1.22 falling
=============================  ===========================  =============

Electrical characteristics
--------------------------

Minimum and maximum are taken over the five corners of the sign-off (tt at
27 C and 3.3 V; ss at 125 C and 2.7 V with wcs and with bcs passives; ss at
-40 C and 2.7 V; ff at -40 C and 3.6 V) and, where the conditions say so,
over 30 fixed-seed mismatch samples at each corner. Typical is the tt
value, or the tt mean of a mismatch row. Every figure comes from
``signoff run`` on the configuration named in the last column. The
receiver's front-end rows are taken with all three blocks extracted from
their layouts, its rx rows with the data path as schematic behind them, and
its threshold rows on the data path's blocks alone. The core's, TIA's and
bias's own rows are taken on each block alone, extracted, and the model's
figures come from the Python model fed by block benches at the same corner.
The run is ``.ci/run`` on a clean clone of commit b2bf2e9 on 2026-12-25.
There ``signoff run`` ended in SIGNOFF PASS on the core, TIA and bias and
in SIGNOFF OPEN on the receiver, whose two VDD to OUT rows miss their
limits and stand in ``signoff/pending``. ``doc/characteristics.py`` wrote
the table below from that run's four ``values.csv`` files, with each row's
limit read from the configurations. Limits marked stretch are the
specification's stretch goals.

.. include:: characteristics.inc

The curves below were drawn by ``doc/plots.py`` from the bench folders of
the same sign-off run.

The short benches were also run at seven crossings of process,
temperature, supply and passives (see "Crossing runs"), where no row
missed, on the circuit before the TIA and bias were drawn; they have not
been run again on the drawn blocks.

Frequency and step response
---------------------------

.. figure:: plot_ac.png
   :width: 90%

   Transimpedance against frequency in the dark on both ranges, ac bench
   at tt, ss_hot and ss_hot_bcs (three blocks extracted).

.. figure:: plot_step.png
   :width: 90%

   Response to a 10 MHz, 10 uA square wave with 1 ns edges on both ranges,
   step bench at tt and ss_hot_bcs (three blocks extracted).

In the step bench of the same run the 50 kOhm range is within 0.42 % of
its final level 20 ns after an edge at ss_hot and 0.30 % at ss_hot_bcs, and
the 10 kOhm range within 0.100 % at every corner (see ``signoff/pending``).

Noise and DC transfer
---------------------

.. figure:: plot_noise.png
   :width: 90%

   Input-referred noise current density on the 50 kOhm range, noise bench
   at tt and ss_hot_bcs (three blocks extracted).

.. figure:: plot_transfer.png
   :width: 90%

   OUT against photocurrent on both ranges, transfer bench (three blocks
   extracted).

Eye diagrams
------------

Long records come from the model, which takes every parameter from block
benches at the corner. These were made before the TIA and bias were drawn,
on the conveyor core extracted and the TIA and bias as schematics (see "Small-signal model of the receiver" and
"PRBS15 eye records"). The model's noise is added as a seeded random
sequence shaped by its input-referred density. ``make eyes`` made the
figures below.

.. figure:: eye_50k_tt.png
   :width: 70%

   PRBS15 at 100 Mb/s, 50 kOhm range, dark to 10 uA, model at tt.

.. figure:: eye_10k_tt.png
   :width: 70%

   PRBS15 at 100 Mb/s, 10 kOhm range, dark to 50 uA, model at tt.

.. figure:: eye_50k_2ua_ss_hot_bcs.png
   :width: 70%

   PRBS15 at 100 Mb/s, 50 kOhm range, dark to 2 uA, model at ss_hot_bcs,
   the lowest Q of the eye records (Q 19.4, 2 uA on the 50 kOhm range, from the model before the TIA and bias were drawn).

Data path
---------

A peak and a bottom detector hold the highest and lowest OUT, the slicer
decides OUT against their midpoint, and LOS compares their difference with
an rppd level over an IREF copy. ACQ, for about 20 us after power-up and
300 ns after each RANGE edge, lets the detectors reacquire at once. The
data path is schematic; the front end under it is extracted. The data
path's rows that CI runs are in the table of electrical characteristics
above. The rows below are those of ``make datapath``, which CI's time
cannot hold, from ``signoff sim signoff/receiver.toml`` runs on the data
path's last change; they stand in ``signoff/pending``. Minimum, typical
(tt) and maximum are over the five corners unless the conditions say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 28 9 9 9 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - RXD threshold, mean and 3 sigma
     - 30 samples at tt, mV
     - -7.0
     - +2.3
     - +11.7
     - within 5 mV (open)
   * - RXD duty-cycle distortion, every sample
     - 30 samples at tt, ns
     - 0.02
     - 0.28 (mean)
     - 1.02
     - at most 1 ns (open)
   * - RXD bit errors, PRBS7 at 100 Mb/s
     - 2 uA p-p on 50 kOhm, best of 20 phases
     - 0
     - 0
     - 0
     - 0
   * - RXD edge, 10 to 90 %, into 1 pF
     - package on every supply pin, ns
     - 0.36
     - 0.52
     - 0.88
     - at most 1.5 ns
   * - LOS assert level, 50 kOhm
     - light p-p on rx, uA
     - 1.02
     - 1.07
     - 1.10
     - 0.8 to 1.2 uA
   * - LOS assert level, 10 kOhm
     - light p-p on rx, uA
     - 4.93
     - 5.17
     - 5.35
     - 4 to 6 uA
   * - LOS hysteresis on rx
     - worse range
     - 1.41
     - 1.47
     - 1.50
     - 1.4 to 1.5 (1.5015 at ss_hot_bcs, 10 kOhm)
   * - LOS assert after full scale stops
     - us
     - 10.1
     - 18.3
     - 29.1
     - at most 100 us
   * - LOS deassert after 2 uA (10 uA) p-p starts
     - us
     - 0.17
     - 0.17
     - 0.19
     - at most 100 us
   * - RXD edges once the light stops
     - both ranges
     - 0
     - 0
     - 0
     - 0
   * - RXD errors end after a RANGE edge
     - 10 uA p-p, both directions, us; ss_hot and ss_hot_bcs only
     - 0.14
     -
     - 0.29
     - at most 2 us
   * - LOS changes on a RANGE edge
     - 10 uA p-p, both directions; ss_hot and ss_hot_bcs only
     - 0
     -
     - 0
     - at most 1

Mismatch figures come from 28 of 30 samples at tt with the LOS chain of 13
segments that preceded the present 14 (two samples stopped at their
operating point before the bench gained its 1 TOhm shunt); the slicer's
dark offset, added since, is off while LOS is low.

.. figure:: plot_rxd_eye.png
   :width: 80%

   OUT and RXD folded over two bits, 2 uA p-p PRBS7 at 100 Mb/s on the
   50 kOhm range, rxd bench at tt (front end extracted, data path
   schematic), drawn by ``doc/plots_datapath.py``.

.. figure:: plot_los.png
   :width: 80%

   LOS against the light's amplitude at tt: asserting as TOP less BOTTOM
   decays after the light stops, deasserting as a 10 MHz square wave's
   amplitude rises (los bench, front end extracted, data path schematic),
   drawn by ``doc/plots_datapath.py``.

Application notes
-----------------

IREF
   The front end needs 10 uA drawn out of IREF. VREF is IREF times an
   on-chip rppd, and the standing currents are VREF over rppd, so I_S
   follows IREF and not the sheet resistance. An IREF 20 % low still gave
   68 MHz on the 50 kOhm range at ss_hot, on the circuit before the TIA
   and bias were drawn. When VDD is up and IREF is
   absent, both conveyors rest with their gate node at VDD and draw about
   70 uA each. They reach the operating point about 5.5 us after IREF
   arrives, and the start-up row covers an IREF that comes 10 us after the
   supply.

Decoupling
   VREF carries 5 pF directly and 40 pF damped by 100 Ohm inside the IP,
   and VB carries 1.5 pF to VDD, so neither needs a pin. VDD reaches OUT
   at up to -5.8 dB from 1 to 30 MHz and up to +1.8 dB at 100 MHz on the
   50 kOhm range (psrr rows, open), so VDD must be decoupled next to the
   block and kept apart from a laser driver's supply. The RXD and LOS
   drivers have 10 pF across VDDD and VSSD of their own.

RANGE switching under light
   RANGE switches the feedback leg, the standing current of both conveyors
   and the dark offset sink together, from one Schmitt trigger. OUT settles
   within 10 mV of its new level within 191 ns of a RANGE edge under 5 uA,
   so RANGE should change between frames. A RANGE level held between the
   thresholds keeps the range last selected: swept rail to rail and back
   in 1 mV steps, OUT stays within 0.01 mV of the span of its two end
   values (range_mid_level row).

Overload
   100 uA on the 50 kOhm range, ten times full scale, drives OUT to its
   lower limit. After 200 ns of it OUT is back within 10 mV of its dark
   level within 22 ns. Overload on the 10 kOhm range and currents well
   above 100 uA have not been run.
