Receiver front end: architecture
================================

The front end converts photocurrent from a plastic-optical-fibre photodiode
into a voltage for a later limiting amplifier at up to 100 Mb/s. It is built
in IHP SG13G2 from sg13_hv MOS devices, rppd resistors and cap_cmim
capacitors. A second-generation current conveyor (CCII) holds the photodiode
cathode at VREF, so the shunt-feedback TIA behind it never sees the diode's
500 fF. The conveyor carries a standing current I_S = VREF/RS, and a replica
conveyor sinks the same current at the TIA input through a flip mirror. A
small current taken from IREF leaves IN as well, so the dark output rests
about 0.24 V above V_GS(M_TIA) on both ranges.

::

                 VDD
                  |
     PD o--X--[ccii main]--OUT_M--+------------[tia]-----o OUT (500 fF)
           |       |              |  IN       RF 50k     |
          RS      Y|              |     leg + TG (RANGE) |
           |       +---VREF---+   |                      |
          VSS               [ccii replica]--[M6/M6c, M7/M7c]  sinks I_S at IN
                                  |
     IREF o-----[bias]-----VREF, VB

Pins
----

======  =========  =========================================================
Pin     Direction  Function
======  =========  =========================================================
PD      in         photodiode cathode (anode at VSS); photocurrent flows out
                   of the pin, 0 to 10 uA (RANGE low) or 0 to 50 uA (RANGE
                   high); held at VREF
OUT     out        V_GS(M_TIA) + 0.24 V in the dark, falling by Z_T
                   times the photocurrent; 500 fF load
RANGE   in         CMOS level; low selects 50 kOhm and I_S = 20 uA, high
                   selects 10 kOhm and I_S = 100 uA
IREF    in         reference current, 10 uA drawn out of the pin
VDD     supply     2.7 to 3.6 V, -40 to 125 C
VSS     supply     ground
======  =========  =========================================================

Blocks
------

Each block is one hand-written subcircuit under ``cells/``. A loop that a
stability bench opens is brought out as a DRIVE and a SENSE port, and the
parent joins them by giving both one net.

==========  ============================================  ====================================
Block       Ports                                         Contents
==========  ============================================  ====================================
ccii        X Y OUT D G_DRIVE G_SENSE HIGH VB VDD VSS     M1 source follower (source at X,
                                                          gate G_SENSE), M2 diode (source at
                                                          Y, gate and drain G_DRIVE), PMOS
                                                          mirror M3 (diode, node D) to M4
                                                          (feeds M2) and M5 (output),
                                                          degeneration that sets the loop
                                                          gain, RS_A 6 kOhm over RS_B
                                                          24 kOhm with an NMOS switch across
                                                          RS_B at the VSS end (gate HIGH),
                                                          start-up current from VB
ccii_core   PD VREF VC VB IN RANGE                        main ccii (X = PD, OUT into IN),
            G_DRIVE_MAIN G_SENSE_MAIN                     replica ccii (X on its own RS and a
            G_DRIVE_REPLICA G_SENSE_REPLICA VDD VSS       500 fF matching capacitor), wide-
                                                          swing flip mirror: M6 with cascode
                                                          M6c (gates from M6c's drain) and
                                                          M7 with cascode M7c (sinks at IN),
                                                          and the cascode bias VC made from
                                                          the replica's node D
tia         IN GATE OUT VB IREF RANGE RANGE_ON VDD VSS    M_TIA (gate GATE), M8 PMOS load from
                                                          VB, RF 50 kOhm with CF from OUT to
                                                          IN, the leg (TG at the IN end,
                                                          R_leg with C_leg), a Schmitt trigger
                                                          and an inverter that decode RANGE
                                                          into RANGE_ON for
                                                          the TG and both RS switches, the
                                                          dark offset sink at IN (5 uA, 24 uA
                                                          on the 10 kOhm range) copied from
                                                          the IREF diode
bias        IREF VB VREF VREF_DRIVE VREF_SENSE VDD VSS    PMOS diode on IREF, an NMOS mirror
                                                          that multiplies IREF by twenty into
                                                          the PMOS diode at VB (200 uA,
                                                          1.5 pF), a unit copy of the IREF
                                                          diode into R_REF
                                                          (rppd, filtered by a cmim), a
                                                          flipped voltage follower that holds
                                                          VREF while sinking the Y currents,
                                                          5 pF on VREF and 30 pF damped by
                                                          133 Ohm
receiver    PD OUT RANGE IREF VDD VSS                     ccii_core, tia and bias with every
                                                          break port joined, RANGE_ON from
                                                          tia to ccii_core's RANGE
==========  ============================================  ====================================

ccii_core keeps the break ports of both conveyors as pins, so that the loop
bench can still open the conveyor loop once the core is drawn and extracted.
The layout keeps each DRIVE and SENSE pair as two nets, and receiver.sp joins
them. The conveyors take VB for a start-up current, so VB is a pin of
ccii_core too. VC is made inside the core and brought out only so that the
benches can read it.

Operating point
---------------

VREF is 0.6 V, made from IREF through R_REF. RS is 30 kOhm on the 50 kOhm
range and 6 kOhm on the 10 kOhm range, so I_S is 20 uA and 100 uA. VREF and
RS are both rppd, so I_S follows IREF and not the sheet resistance. Since the
photodiode cathode is X, M1 carries I_S + I_PD: 20 to 30 uA on the 50 kOhm
range and 100 to 150 uA on the 10 kOhm range.

The TIA sinks 5 uA at IN on the 50 kOhm range and 24 uA on the 10 kOhm
range, copied from the IREF diode. The DC feedback seen from IN is 48.3 and
10.0 kOhm, so OUT rests about 0.24 V above V_GS(M_TIA) on both ranges and
falls by at most 0.5 V at full scale. That keeps M_TIA saturated at fast and
hot corners with low supply. The sink is taken neither from VREF, whose
errors must still cancel between the two conveyors, nor from VB, which M8
kicks on every edge. All RANGE switching (the leg and both RS switches)
follows RANGE_ON from one decoder, so I_S and the feedback change at one
threshold. The switches themselves turn on at different levels of RANGE_ON
(the RS switches and the sink near V_T, the TG near 1.6 V because its source
sits at IN), so the decoder's first stage is a Schmitt trigger and RANGE_ON
never rests between them.

With RF I_S = 1.0 V on both ranges, a relative error of I_S (an X to Y
offset, an RS error, a mirror ratio error) moves the dark output by nearly
the same amount on both ranges. The zero-light difference is then set by the
change of the mirrors' gm/I between 20 and 100 uA, the RS switch and RS_B's
own mismatch.

The local loop of the conveyor (M1, M3, M4, M2, back to the gate of M1) is
positive feedback with gain a = (gm4/gm3)(gm1/gm2) at frequencies where the
diode capacitance holds X. The pairs stay geometrically matched, and a
degeneration resistor on M4 keeps a below 1 under mismatch. Below the
frequency where the photodiode holds X, RS degenerates M1, so the measured
peak of the loop gain stays near 0.4. The current gain 1 - R_in/RS is about
0.99 on the 50 kOhm range and 0.95 on the 10 kOhm range.

The flip mirror is a wide-swing one. A single cascode cannot hold M7 at
M6's V_DS, because IN sits below V_GS6 and I_S steps by five, so M6 gets its
own cascode M6c and the mirror gates are taken above it. M6 and M7 then
share V_DS on both ranges. A fixed VC cannot serve both currents, since M6c
leaves saturation at 20 uA for any VC that still serves M7c at 100 uA, so
VC follows I_S. A quarter-size copy of the replica's M5, driven from the
replica's node D, runs I_S/4 through one unit of M6c on top of a long unit
of M6 whose gate is at VC. J then rests a fixed share of M6's overdrive
above the edge of saturation at either current, and the margin of M6c and
M7c is set by V_T6 less the overdrive of M6c, which is least at fast and
hot.

The TIA runs M_TIA at 1.0 mA from M8. VB is held by a PMOS diode at
200 uA, twenty units against M8's hundred, with 1.5 pF to VDD, so a step of
OUT's swing coupled through M8's gate-drain capacitance settles within a few
nanoseconds and leaves no slow tail behind the photocurrent's edges. RF is 50 kOhm of rppd with CF across
it. The leg is R_leg in series with the TG, with C_leg across R_leg. RF and
R_leg are ten and three equal rppd segments of 1.5 um, interleaved in one row
of the layout, so their ratio holds over process, temperature and gradients.
R_leg is set at tt from the whole chain for a typical ratio of 5.00. VREF is
decoupled by 5 pF of cap_cmim and 40 pF damped by 100 Ohm, and R_REF is
filtered by 1 pF, which leaves about 3 nA of VREF's noise at the input.

Start-up
--------

The conveyor biases itself. With X at 0 V and the gate node G near 0 V, M1
to M4 are off and only leakage could start the loop. Each conveyor therefore
gets a small start-up current, a long PMOS from VB that injects a fraction
of a microampere into G. It flows only once IREF is present, which is also
when VREF exists, and it flows in both conveyors, so its systematic part
cancels at IN.

With VDD up and IREF absent, the conveyors do not rest at zero current. G
rises to VDD, X to about 2 V, and each conveyor draws about 70 uA through
RS. Once IREF arrives they return to the operating point in about 5.5 us,
which the late-IREF run below includes.

The start-up bench ramps VDD from 0 in 10 us with IREF present and, in a
second run, applies IREF 10 us after the ramp has ended. Both start from
discharged nodes. The reference source cannot pull its pin below ground, so
its current and its 10 MOhm fade out near 0 V and follow one enable. Both
runs count from the end of the ramp, as the locked row does. settle_us is the
time until VREF, VB, OUT and X of both conveyors stay within 1% of their
operating-point values; a conveyor whose X never reaches VREF fails the
row.

Benches
-------

Every bench is a plain ngspice deck under ``benches/`` with the photodiode
as a current source from PD to VSS and 500 fF, OUT loaded with 500 fF, IREF
from a current source with 10 MOhm, RANGE driven through 1 kOhm with 1 ns
edges, and the supply at {vdd}. The loop bench places Tian probes at the
break ports inside the receiver with the real VREF follower. conveyor_gain is
the highest peak loop-gain magnitude of the main and the replica conveyor at
dark and full scale on both ranges, and pm_vref_deg is the lowest phase
margin of the VREF follower over the same four states, in every mismatch
sample where the row has them.

Data path
---------

The data path turns OUT into a CMOS data output RXD and a loss-of-signal
flag LOS. It reads OUT only through gates, so the front end's DC levels stay
as they are, and it loads OUT with about 150 fF in place of the 500 fF of
the front end's own benches.

=========  ==============================================  ================================================
Block      Ports                                           Contents
=========  ==============================================  ================================================
detector   OUT TOP BOTTOM ACQ IREF VDD VSS                 two one-way loops that hold the highest (TOP)
                                                           and lowest (BOTTOM) OUT on 2 pF each, and
                                                           45 kOhm across the holds while ACQ is high
slicer     OUT TOP BOTTOM LOS RXD IREF VDD VSS VDDD VSSD   the 2 x 1 MOhm midpoint MID of TOP and BOTTOM,
                                                           five differential stages from OUT against MID,
                                                           a single-ended converter, NOR with LOS, the RXD
                                                           driver on VDDD and VSSD, 10 pF across VDDD and
                                                           VSSD and 5 pF across VDD and VSS
los        TOP BOTTOM ACQ IREF LOS VDD VSS VDDD VSSD       a PMOS pair that compares TOP less BOTTOM with
                                                           the drop of an IREF copy over rppd taps, the
                                                           hold logic and the LOS driver on VDDD and VSSD
acquire    RANGE_ON IREF ACQ VDD VSS                       a power-up timer and a pulse on each RANGE_ON
                                                           edge
rx         PD RANGE IREF OUT RXD LOS VDD VSS VDDD VSSD     the front end with RANGE_ON brought out, and
                                                           the four blocks above
=========  ==============================================  ================================================

RXD is high for light. Every bias of the data path is a copy of the IREF
diode, never of VB, which M8 kicks on every edge. The output stages of RXD
and LOS run on their own pins VDDD and VSSD, so that RXD's edges (3.3 pC
into 1 pF in about 1 ns) do not reach OUT through the front end's rails, and
they draw that charge from 10 pF of their own.

Detectors. Each detector is a PMOS pair on OUT and its hold node. The
pair's excess current is rectified by a diode and mirrored four times into
the hold node, so the TOP loop can only charge TOP up and the BOTTOM loop
can only pull BOTTOM down. The offset inside each loop is that of its pair
and mirror. The slicer's midpoint divider is the decay of both holds, about
7 us with the holds and the midpoint's capacitors, so the droop over the
15-bit runs of PRBS15 stays near 2 % and LOS asserts within about 20 us of
the light stopping at full scale.

Slicer. The first stage is a large PMOS pair on OUT and MID with rppd loads
that return through one NMOS diode, which sets the common mode of the NMOS
stages behind it. Two capacitors of 2 pF from MID to TOP and to BOTTOM hold
MID against the pair's kick; with 0.5 pF the data's kicks lifted MID by
about 3 mV. RXD is the NOR of the slicer's decision and LOS, so the slicer
is squelched while LOS is high. While LOS is high 5 uA is also taken from
stage 1's OUT side, about 17 mV at the input, so that the chain rests
saturated at dark and does not amplify noise or supply ripple at its
balance.

Loss of signal. The los comparator's tail current flows through a chain of
14 equal rppd segments between the sources of its pair, so the pair trips
where TOP less BOTTOM equals the drop over the segments in the loop. While
LOS is high the whole chain counts, while it is low ten segments, so the
hysteresis is 14/10. On a changing amplitude the comparator's delay of
about 0.1 us adds 0.01 to 0.08 to what the benches read, which puts 1.40
inside the window of 1.4 to 1.5. The levels follow Z_T, since both are rppd
over an IREF copy. On the 10 kOhm range the same voltage is five times the
light. The segments are trimmed so that LOS asserts at 1.0 uA of light at
tt, which allows for the detectors' capture of a little less than OUT's
swing.

Acquire and LOS under ACQ. ACQ is high from power-up for about 20 us and for
about 300 ns after each edge of RANGE_ON. The power-up timer is a 2.2 pF
capacitor from VDD discharged by 100 nA, read by a PMOS into a Schmitt
trigger, and the pulse comes from RANGE_ON slewed by 5 uA on 1.1 pF against
RANGE_ON itself. While it is high the detectors'
holds are joined through 45 kOhm, so they reacquire the new levels within
the pulse without collapsing onto each other. While ACQ is high LOS can
assert but cannot deassert. A power-up in the dark then leaves LOS high
(the comparator sees no amplitude), and a RANGE change under light leaves
it low, so it changes at most once. The plan held LOS high for the whole
pulse instead, which would change it twice on every RANGE edge under light.

Front-end changes for the data path. With the data path's load on OUT in
place of 500 fF the TIA peaks less, so CF is 25 fF instead of 32 fF. The
IREF copy into nref in the bias block has 2 pF to VSS, and RANGE_ON reaches
the switches through 10 kOhm and 1 pF, because both carried VDD's ripple
into OUT (see the failure note on supply rejection). The conveyors' own
path from VDD into IN is not mended, so VDD still reaches OUT near 0 dB at
100 MHz on the 50 kOhm range.

Benches of rx. Every supply pin of rx is fed through 1 nH and 0.2 Ohm from
the board, with 50 Ohm across each inductor. The transient benches start
from a power-up (both supplies from 0 in 10 us, the light from 40 us),
because ngspice found no operating point of the whole rx by its transient
fallback. The AC benches take Newton's operating point from nodesets of the
dark state at tt (``benches/rx_nodeset.sp``, written by
``benches/make_nodeset.py``). The threshold bench drives the detector,
slicer, los and acquire blocks alone, with OUT shaped as the TIA's (its
dark level, 50 mV per uA through a 70 MHz pole and 300 Ohm), so that a run
takes about 40 s and not 220 s. Even so, its 30 mismatch samples at five
corners and the transient benches of rx at five corners take about four
CPU-hours, which CI's budget of 45 minutes on 8 cores cannot hold, so CI
runs the threshold bench without mismatch and ``make datapath`` runs the
rest (see signoff/pending).

Layout rules checked by the project
-----------------------------------

Besides the kit's deck, a short klayout.db script of the project's measures
two rules on the drawn core: every part of an N+ area outside a well lies
within 20 um of a substrate tie (LU.b), and the space beside a wide line
(Metal1 wider than 0.3 um: 0.22 um; Metal2 to Metal5 wider than 0.39 um:
0.24 um, over a run above 1 um; 0.6 um where width and run pass 10 um;
TopMetal2 wider than 5 um over a run above 50 um: 5 um). The script comes
with small layouts that break each rule. It is built with the layout.
