Conveyor core layout
====================

The conveyor core (``ccii_core``: both conveyors, the flip mirror, the VC
generator and the two capacitors) is drawn by one klayout.db script,
``layout/ccii_core.py``, from the kit's PCells (nmosHV, pmosHV, rppd, cmim).
``make layout`` writes ``build/gds/ccii_core.gds`` with the top cell
``ccii_core``. The core measures 109.9 um by 135.4 um (14,872 um2).

The script reads the finger sizes from ``cells/ccii.sp`` and
``cells/ccii_core.sp``, so a resized device needs only a rerun. It stops
with a message when a finger count changes, because the matched patterns
below are drawn for these counts.

.. figure:: ccii_core_layout.png
   :width: 100%

   The core, drawn from ``build/gds/ccii_core.gds`` by
   ``layout/plot_layout.py`` (generated, do not edit). Activ, GatPoly,
   Metal1 to Metal5, TopMetal1, MIM, the N-well and the rppd bodies are
   shown in the kit's colours.

Floorplan
---------

The matched arrays stack in one column. Main devices sit left of each
array's line of symmetry and replica devices mirror them on the right. From
the bottom up:

- the range switches, M_range of both conveyors in one row
- the RS array, ten 2 um x 44 um segments and two dummies
- the flip mirror, M6 and M7 in one row with M6c and M7c in the row above
- the input pairs, one cross-coupled quad for each conveyor
- the PMOS array (M3, M4 and M5 of both conveyors) in an N-well band that
  spans the whole core, with M_start of each conveyor at the band's ends
  and xm5v on the right

Node D joins the PMOS array to the drains of M1, so the quads are placed
directly under the PMOS array, each at the side of its own conveyor. The
flip mirror follows, so that OUT_R and IN stay within about 50 um of the
PMOS array. RS and the switches carry only the standing current and take
the bottom of the column.

Inside an array every finger is its own PCell (ng=1) with Metal1 strips,
and the nets run on Metal2 tracks across the fingers. Gates are contacted
above each finger and rise in Metal1 to gate tracks above the row. The
tracks end on Metal3 columns, which carry the main conveyor's nets on the
left and the replica's and the flip mirror's nets on the right. The columns
are 1 um apart and ordered so that G_SENSE, D and G_DRIVE of one conveyor
never run side by side. R4, M_start, the VC generator and the capacitors
sit outside the columns and reach them in Metal4. G_DRIVE and G_SENSE of
each conveyor are separate nets with their own ports, to be joined outside
the core.

The 500 fF match capacitor on XR (18.3 um square) and the 1.35 pF VC
capacitor (30 um square) take the bottom right corner. Each top plate leaves through TopVia1 to a Metal5 island off the MIM
and drops to Metal4, and each bottom plate reaches a substrate tie rail
through a Metal5 tab and a via stack. No Metal4, Metal5 or TopMetal1 lies
over the conveyor arrays.

Matching
--------

In every row the right half is the mirror image of the left half, so each
device has as many fingers with its source on the left as on the right.

================================  ======================================================  ==================
Devices                           Arrangement                                             Dummies
================================  ======================================================  ==================
M3, M4, M5, main and replica      one row of twelve 10 um x 1 um fingers, M3 M3' M4 M4'   one finger at each
                                  M5 M5' mirrored about the centre                        end, at VDD
M1 and M2 of each conveyor        cross-coupled quad of 5 um x 0.5 um fingers, ABBA over  one at each row
                                  BAAB (A is M1)                                          end, at VSS
M6 and M7, four units each        one row of 9 um x 3 um fingers, ABBAABBA                one at each end
M6c and M7c, four units each      one row of 16 um x 0.5 um fingers, ABBAABBA, above M6   one at each end
                                  and M7
RS of both conveyors              one row, main and replica segments alternate but at     one segment at
                                  the centre, RS_B of each conveyor symmetric about it    each end, at VSS
M_range of both conveyors         one row of 10 um x 0.5 um fingers, ABBA four times      one at each end
================================  ======================================================  ==================

Five segments a conveyor cannot form a common centroid in one row. We
place the two RS_A segments side by side at the centre, which keeps the
10 kOhm range's resistor pair adjacent, and the four RS_B segments of each
conveyor symmetric about them. The centroids of the two whole RS strings
are then 0.6 um apart, a fifth of the 3 um segment pitch. The dummies have
both terminals at VSS and the MOS dummies are shorted to their rail, so LVS
drops them and the schematic carries none.

Ties and wide lines
-------------------

A substrate tie rail (Activ, pSD and Metal1, 0.6 um wide) runs under every
NMOS row, and the sources and dummies of the row drop straight into it in
Metal1. Five rails span the whole core. The two between the input quads stop
at the Metal1 straps on either side, so that R4 can reach VDD in Metal1.
The straps join all rails. The tallest row (M6c and M7c, 16 um) has rails
below and above it, so every N+ area lies within 10 um of a tie, half the
20 um of LU.b. The N-well band carries one N+ tie rail under the PMOS
array, which is the VDD port.

Signal wires are 0.3 um and via pads 0.38 um wide, below the wide-line
widths (0.3 um on Metal1, 0.39 um on Metal2 to Metal5). The only wide shapes
are the tie rails, the gate-to-drain jogs of diode and dummy fingers, the
cmim plates and their islands. The kit's deck misses wide lines beside wide
lines, so we run the project's own check as well:

::

   python3 layout/check_rules.py build/gds/ccii_core.gds

It reports 0 violations of LU.b and of the wide-line spacing rules.

Ports
-----

Every port is a label on metal in the top cell.

=================  =========  ===============================================
Port               Layer      Place
=================  =========  ===============================================
PD                 Metal3     left column, top end
VREF               Metal3     left column, top end
G_SENSE_MAIN       Metal3     left column, top end
G_DRIVE_MAIN       Metal3     left column, top end
IN                 Metal3     left column, top end
G_SENSE_REPLICA    Metal3     right column, top end
G_DRIVE_REPLICA    Metal3     right column, top end
VC                 Metal3     right column, top end
RANGE              Metal2     gate track of the range switches, bottom centre
VB                 Metal2     track across the top of the N-well band
VDD                Metal1     N-well tie rail
VSS                Metal1     bottom substrate tie rail
=================  =========  ===============================================

Verification
------------

``signoff run signoff/core.toml`` passes DRC (the kit's deck), LVS, the
extraction and the core's own row, core_zero_spread, with the planted layout
fault refused by LVS. The row takes the dark current that the core leaves at
IN on each range, turns it into the output difference between ranges with
ideal 50 and 10 kOhm feedback, and holds its standard deviation over 30
fixed-seed samples to 16.7 mV at each of the five corners, a third of the
specification's 50 mV. In ``signoff/receiver.toml`` the core is listed with
its layout, so every chain bench runs the extracted netlist.

Node capacitance
----------------

The figures below come from the extracted layout,
``build/extracted/ccii_core.spice``, written by
``signoff extract signoff/core.toml ccii_core`` (capacitance only, as Magic
extracts it). For each net we add the capacitors to VSS, and separately
all capacitors on the net, with every other net taken as AC ground. For
OUT_R, for example:

::

   awk -v n=out_r '$1 ~ /^C/ && ($2 == n || $3 == n) {total += $4;
       if ($2 == "VSS" || $3 == "VSS") ground += $4}
       END {print ground * 1e15, total * 1e15}' build/extracted/ccii_core.spice

=================  ======================  ==================  ==================
Net                Schematic estimate      Extracted, to VSS   Extracted, total
=================  ======================  ==================  ==================
PD (X, main)       20 fF                   5.7 fF              11.0 fF
XR (X, replica)    none                    10.4 fF             17.1 fF
D_MAIN             10 fF                   2.9 fF              24.2 fF
G_SENSE_MAIN       5 fF                    2.5 fF              6.5 fF
G_DRIVE_MAIN       5 fF                    4.7 fF              17.3 fF
G_DRIVE_REPLICA    5 fF                    4.8 fF              18.3 fF
IN                 15 fF                   3.8 fF              19.4 fF
OUT_R              10 fF                   32.3 fF             52.9 fF
=================  ======================  ==================  ==================

PD stays within its estimate and G_SENSE close to it. D, G_DRIVE, IN and
OUT_R are above theirs, and much of the excess sits in the devices rather
than in the wires:

- Magic's IHP technology counts every gate area as poly over substrate or
  well (87 aF/um2), on top of the gate capacitance that the device model
  holds. The 216 um2 of M6 and M7 gates put 19 fF on OUT_R this way, and
  the 60 um2 of M3 to M5 gates put 5 fF on each D node, which appears as
  capacitance to VDD through the N-well.
- The rest of D_MAIN's 10 fF to VDD comes from the M3 drain strips and the
  gate poly over the N-well.
- IN couples to K and J (7 fF) across each M7c finger, between its drain
  and source strips.
- XR carries the 500 fF match capacitor as a device, which is not in these
  figures.

The schematic of the core no longer carries estimated wire loads. The
chain benches run the extracted core, so every row of the receiver sees
these loads, gate-area term included. The table comes from
``signoff extract signoff/core.toml ccii_core`` on the layout as built.

Bias generator layout
=====================

The bias generator (``bias``: the IREF mirrors, VB, R_REF, the VREF
follower and its capacitors) is drawn by ``layout/bias.py`` in the same way
as the core, from the kit's PCells and the helpers of ``layout/draw.py``.
``make layout`` writes ``build/gds/bias.gds`` with the top cell ``bias``.
The script reads the finger, segment and plate sizes from ``cells/bias.sp``
and stops with a message when a finger count, a segment count or the number
of damped plates changes, when two devices that share a unit no longer do,
or when a plate is no longer square or exceeds the kit's largest MIM device
(MIM.g, 5,625 um2). Its MOS rows, resistor strings and plate exits are
written in the script itself, because ``layout/draw.py`` has no row helper.

The block measures 179.4 um by 222.0 um (39,819 um2, the area that
``signoff run signoff/bias.toml`` reports). Of that, 34,699 um2 is MIM.
The schematic before the layout carried 40,712 um2 of MIM, five of its
plates 82 um square and above MIM.g.

.. figure:: bias_layout.png
   :width: 100%

   The bias generator, drawn from ``build/gds/bias.gds`` by
   ``layout/plot_layout.py`` (generated, do not edit), with the same layers
   as the core's picture.

Floorplan
---------

The MOS rows fill the lower left of the block. They are right-aligned to a
strip of Metal3 columns, one for each net, so that the follower's drive node
stays short. From the bottom up:

- the NMOS mirror, xni among the twenty units of xni_twenty
- the follower, xml among the fingers of xmf, then xms beside the columns
- an N-well band with the VB units (xmb and xmp) and the IREF mirror
  (xmi, xmi_copy and xmr), each row on its own N-well tie rail
- R_REF between its dummies, and xrv

The plates cover the block. xcls, xcz and xcb lie in a strip along the
bottom. xcv and the eight damped plates form a 3 by 3 grid above it, over
R_REF and the upper rows. xcz sits beside the columns over its own resistor
xrz, and no other net runs under it, because above 0.7 MHz the node zero is
joined to the drive node and its capacitance costs the follower's margin
(see "VREF follower margin after extraction"). Only Metal1 to Metal4 run
under the plates, and Metal4 only to bring a plate's exit to its column.

Each top plate leaves through TopVia1 to a Metal5 island beside the MIM and
drops to Metal4, and each bottom plate through a Metal5 tab off its rim.
xcv and the damped plates all carry VREF on one TopMetal1 sheet, since the
kit's cmim draws its top plate only 0.02 um inside a 58 um MIM and separate
top plates would break TM1.b. The damped plates share one Metal5 bottom
plate, and xcv's own bottom plate (VSS) keeps 0.6 um from it.

Matching
--------

Every array has one dummy at each end, shorted to its rail, and every
device has as many fingers with its source on the left as on the right.

================================  ======================================================  ==================
Devices                           Arrangement                                             Dummies
================================  ======================================================  ==================
xmi, xmi_copy, xmr                one row of six 4 um x 2 um fingers, xmi_copy xmi xmr    one at each end,
                                  mirrored about the centre                               at VDD
xni and xni_twenty                one row of 21 fingers of 4 um x 2 um, xni at the        one at each end,
                                  centre                                                  at VSS
xmb and xmp                       one row of 23 units of 2 um x 0.5 um (M8's unit),       one at each end,
                                  twenty of xmb, then the three of xmp                    at VDD
xml and xmf                       one row of eight 10 um x 1 um fingers, xmf xmf xmf xml  one at each end,
                                  xml xmf xmf xmf                                         at VSS
R_REF                             ten 2 um x 45.5 um segments in one row, folded end to   one segment at
                                  end in Metal1                                           each end, at VSS
================================  ======================================================  ==================

xmp's units sit at the end of the VB row next to the columns. Its current
only sets the follower's bias, and interleaving it with xmb would stretch
the drive node across the row. R_REF's segments have the width of the
conveyors' RS segments, so I_S = VREF/RS does not move with the rppd width.
LVS drops the shorted dummies, so the schematic carries none.

MIM plates
----------

Each capacitor is held at what its need below asks, measured with the
bias_block bench and the chain's benches on the extracted bias (see the
failure notes "Damped VREF decoupling cut too far" and "VREF follower
margin after extraction").

==========  ===============  ===========  =======  ==========================================================
Capacitor   Nets             Plates       Value    Need
==========  ===============  ===========  =======  ==========================================================
xcv         VREF, VSS        1 x 58 um    5.0 pF   VREF below 35 Ohm at 1 GHz, where the conveyors' Y sees it
xcd1..xcd8  VREF, damp       8 x 58 um    40.4 pF  with 100 Ohm, the follower's margin and VREF's impedance
                                                   peak; 30 pF raised the 10 kOhm overshoot at ss_hot_bcs by
                                                   0.1 point
xcz         VREF_DRIVE,      1 x 37 um    2.0 pF   with xrz, the drive node's zero at 0.7 MHz; half of it
            zero                                   costs 1 deg of margin, 4 pF loses 2 deg to its own plate
xcls        ls, VSS          1 x 26 um    1.0 pF   R_REF and its mirror filtered near 2.5 MHz, 3 nA of VREF
                                                   noise at the input; 2.5 pF costs 5 deg of margin
xcb         VB, VDD          1 x 32 um    1.5 pF   with the 200 uA diode, M8's kick on VB gone from the step
                                                   tail 30 ns after an edge
xcn         nref, VSS        1 x 36.8 um  2.0 pF   the IREF diode's lag on VDD kept out of VB above 8 MHz
==========  ===============  ===========  =======  ==========================================================

Against the schematic before the layout, xcls fell from 10 pF to 1 pF and
xcz from 4 pF to 2 pF, and the damped 40 pF is split into eight plates in
place of four. Every plate is below MIM.g.

Ties and wide lines
-------------------

A substrate tie rail runs under every NMOS row and on both sides of the
resistor row, and the two N-well tie rails are the VDD port. The rails join
the VSS and VDD columns. The tallest NMOS row (the follower, 10 um) has a
rail on each side, so every N+ area lies well within the 20 um of LU.b.
Signal wires are 0.3 um wide, below the wide-line widths. The project's own
check reports no violation:

::

   python3 layout/check_rules.py build/gds/bias.gds

Ports
-----

Every port is a label on metal in the top cell. VREF_DRIVE and VREF_SENSE
stay separate, and the receiver joins them.

=================  =========  ===============================================
Port               Layer      Place
=================  =========  ===============================================
IREF               Metal3     its column, top end
VB                 Metal3     its column, top end
VREF               Metal3     its column, top end
VREF_DRIVE         Metal3     its column, top end
VREF_SENSE         Metal3     its column, top end
VDD                Metal1     lower N-well tie rail
VSS                Metal1     bottom substrate tie rail
=================  =========  ===============================================

Verification
------------

``signoff run signoff/bias.toml``, in ``.ci/run`` on a clean clone of
commit b2bf2e9, ends in SIGNOFF PASS: DRC (the kit's deck), LVS, the
extraction (764 fF of wiring) and the bias's own row,
bias_vref_spread. The planted fault, which draws R_REF's right dummy as an
eleventh segment, is refused by LVS (R_REF 500.5 um long against 455 um).
The row holds the standard deviation of VREF over 30 fixed-seed samples to
10 mV at each of the five corners. A VREF error moves G of both conveyors
by as much, and M4's margin with it, and 3 sigma of 30 mV is under a tenth
of the smallest M4 margin that the zero bench prints (325 mV at ss_hot).

==========  ============  ==========  ================
Corner      VREF, mean    VREF sigma  M8 copy, mean
==========  ============  ==========  ================
tt          600.5 mV      4.58 mV     1104 uA
ss_hot      669.8 mV      4.16 mV     1056 uA
ss_hot_bcs  549.5 mV      3.54 mV     1056 uA
ss_cold     649.3 mV      5.48 mV     1055 uA
ff_cold     536.9 mV      4.84 mV     1141 uA
==========  ============  ==========  ================

In ``signoff/receiver.toml`` the bias is listed with its layout, so every
chain bench runs the extracted netlist. The figures below come from
``signoff sim signoff/receiver.toml BENCH --corner CORNER --samples 0``,
with the core and the bias extracted and the TIA as a schematic, against
the same benches with the schematic bias before the layout.

==========================  ==========  ===================  ===================
Figure                      Corner      Schematic bias       Extracted bias
==========================  ==========  ===================  ===================
VREF follower margin        tt          69.6 deg             77.1 deg
VREF follower margin        ss_hot      71.9 deg             78.2 deg
VREF follower margin        ss_hot_bcs  67.1 deg             73.5 deg
Conveyor loop gain          ss_hot_bcs  0.3127               0.3122
Noise, 50 kOhm              ss_hot_bcs  29.72 nA             29.60 nA
Start-up                    ss_hot      15.6 us              10.6 us
Overshoot, 50 / 10 kOhm     tt          4.66 / 7.77 %        4.72 / 7.79 %
Overshoot, 50 / 10 kOhm     ss_hot_bcs  8.62 / 9.28 %        8.68 / 9.31 %
Bandwidth, 50 / 10 kOhm     tt          89.0 / 210.2 MHz     89.0 / 210.2 MHz
Zero-light difference       tt          -1.07 mV             -1.03 mV
Supply power                tt          6.475 mW             6.476 mW
==========================  ==========  ===================  ===================

The overshoot rises by up to 0.06 point, from the drive node's wiring:
with the extracted capacitors of VREF_DRIVE, VREF_SENSE and zero removed
the extracted bias reads 8.58 / 9.27 % at ss_hot_bcs, and the new capacitor
sizes as a schematic with the old wire-load estimates read 8.61 / 9.28 %.
These single runs were made while the TIA was still a schematic. The
receiver's sign-off run with all three blocks extracted holds every row at
the five corners and in its mismatch runs; its figures are in the README's
table and, for the two tightest rows, in the TIA section below.

Node capacitance
^^^^^^^^^^^^^^^^

The figures come from ``build/extracted/bias.spice``, written by
``signoff extract signoff/bias.toml bias``, and were read with the same
awk line as the core's, to VSS and in all. The schematic carried the
estimates as cparasitic loads to VSS and no longer does.

=================  ======================  ==================  ==================
Net                Schematic estimate      Extracted, to VSS   Extracted, total
=================  ======================  ==================  ==================
VB                 20 fF                   18.2 fF             54.3 fF
VREF               20 fF                   38.8 fF             112.1 fF
VREF_DRIVE         10 fF                   7.9 fF              23.4 fF
VREF_SENSE         none                    4.0 fF              6.3 fF
zero               none                    13.5 fF             19.5 fF
=================  ======================  ==================  ==================

VB's and VREF's totals carry nodes that hold them (VDD and damp), so their
excess over the estimates does not matter beside 1.5 pF and 45 pF. The drive
node is the one that counts: in the receiver VREF_DRIVE and VREF_SENSE are
one net, and zero joins it through xcz above 0.7 MHz, so the loop sees
about 45 fF where the schematic had 10 fF. The bias_block bench reads a
follower margin of 74.6 deg at tt, 76.6 deg at ss_hot_bcs and 72.4 deg at
ff_cold on the extracted bias.

TIA layout
==========

The TIA (``tia``: M_TIA and M8, RF and the 10 kOhm leg with CF and C_leg,
the dark-offset sink and its 2.4 pF capacitor, the TG and the RANGE decoder)
is drawn by ``layout/tia.py`` in the same way as the core, from the kit's
PCells. ``make layout`` writes ``build/gds/tia.gds`` with the top cell
``tia``. It measures 129.0 um by 102.9 um, and ``signoff run
signoff/tia.toml`` reports 13,272 um2 (``.ci/run`` on a clean clone of
commit b2bf2e9). The RANGE_ON filter (10 kOhm and 1 pF) is placed at the
lower left.

The script reads every size from ``cells/tia.sp``. It stops with a message
when a finger count, the number of RF or leg segments or the number of sink
units changes, when RF and the leg are no longer equal segments of one
width, or when a capacitor is no longer square, because the patterns below
are drawn for them. Two helpers are the script's own: a device class that
places one multi-finger PCell and joins its gates in one poly bar, and a
Metal3 riser between Metal1 pads.

.. figure:: tia_layout.png
   :width: 100%

   The TIA, drawn from ``build/gds/tia.gds`` by ``layout/plot_layout.py``
   (generated, do not edit), in the same layers and colours as the core.

Floorplan
---------

From the bottom up:

- the dark-offset sink, five rows of 2 um x 8 um units, with the 40 um
  square offset capacitor over it
- the feedback array, one row of 1.5 um rppd segments, with CF and C_leg to
  its left
- the NMOS row: the decoder's NMOS at the left, the sink switch and the TG
  in the middle, M_TIA at the right
- the PMOS row in one N-well band: M8, the offset reference, the inverter's
  PMOS and the Schmitt trigger's PMOS

IN is the sensitive net, so it has its own Metal3 column over the middle of
the sink array, where the sink's IN units have their centroid. The first RF
segment, CF's bottom plate, the sink switch and both halves of the TG sit
at that column. The TG's PMOS has its own N-well beside the TG's NMOS, with
its own tie, so that IN and the leg never run across the PMOS row. OUT has
a 1 um Metal3 column at the far end of the feedback array, where the last RF
segment, the leg's first segment, M_TIA's drain track and M8's drain track
meet it. M8's 1 mA runs from its drain track down this column into M_TIA's.
CF and C_leg reach OUT through a Metal4 line along the top of the feedback
array. The leg rises in a Metal3 column from its last segment to the TG.

The bias and control nets (VB, IREF, RANGE, RANGE_ON, range_off, off_ref,
off_b) run on Metal2 tracks to Metal3 columns at the left edge. GATE is a
short Metal3 stub on M_TIA's gate track, separate from IN, as in the
schematic. Inside each row the gate tracks lie above the devices, each
device's gate track below any track that one of its strips rises to.

The offset capacitor's bottom plate (VSS) faces the sink array and reaches
the middle tie rail through a via stack. Its top plate (off_ref) leaves
through a Metal5 island to the off_ref column in Metal4.

Matching
--------

================================  ======================================================  ==================
Devices                           Arrangement                                             Dummies
================================  ======================================================  ==================
RF (ten segments) and R_leg       one row of 1.5 um segments, FFFLFFLFFLFFF, the leg's    one segment at
(three segments)                  at the centre and halfway to either end, so both        each end, both
                                  strings have their centroid on the centre segment       ends at VSS
offset sink: diode D (10 units),  five rows of seven 2 um x 8 um units, symmetric under   one unit at each
IN units A (5), switched units    a half turn about the centre unit, except one B unit    row end and one
B (19)                            whose image is a dummy. D and A share the centroid, B   inside, at VSS
                                  is 0.05 of a pitch (0.5 um) off. Units right of the
                                  centre line have their source on the right
M8 (20 units)                     one PCell of 22 fingers of 10 um x 0.5 um in one row    one finger at each
                                                                                          end, at VDD
M_TIA (8 fingers)                 one PCell of 10 fingers of 5 um x 0.45 um               one finger at each
                                                                                          end, at VSS
CF, C_leg                         beside the IN end of the feedback array                 none
================================  ======================================================  ==================

The sink's pattern, row 0 at the bottom, is BDBABDB, DBBDBBD, BABAXAB,
DBBDBBD, BDBABDB. Ten, five and nineteen units have no arrangement that is
symmetric for all three, since two of the counts are odd. We keep D and A
exact, because each range's dark offset is its DC feedback resistance times
the A (or A + B) current mirrored from the diode, and leave B, which only
adds on the 10 kOhm range, 0.5 um off.

Every segment adds the rppd's two end resistances (35 Ohm um / w each), so
the lengths in the schematic are set for the totals: 50.0 kOhm for RF
(28.81 um segments) and 13.6 kOhm for the leg (26.02 um segments) at tt. The
leg was trimmed again in the chain with the TIA extracted, and
``signoff sim signoff/receiver.toml transfer --corner tt --samples 0``
reads zt_ratio = 5.0003.

Ties and wide lines
-------------------

A substrate tie rail runs under every sink row and under the NMOS row, and
Metal1 straps at both ends of the sink array join all of them. Every N+ area
is within 7.2 um of a tie, about a third of the 20 um of LU.b. The PMOS row's N-well carries one tie rail, the VDD
port, and the TG's N-well a tie strip beside its PMOS that reaches VDD in
Metal3. M8's and M_TIA's drain tracks and the OUT column are 1 um wide for
the 1 mA; every wide line keeps the wide-line spacing.

::

   python3 layout/check_rules.py build/gds/tia.gds

reports 0 violations of LU.b and of the wide-line spacing rules.

Ports
-----

=================  =========  ===============================================
Port               Layer      Place
=================  =========  ===============================================
IN                 Metal3     IN column over the sink array, top end
GATE               Metal3     stub above M_TIA's gate track
OUT                Metal3     OUT column right of the feedback array, top end
VB                 Metal3     left column, top end
IREF               Metal3     left column, top end
RANGE              Metal3     left column, top end
RANGE_ON           Metal3     left column, top end
VDD                Metal1     N-well tie rail under the PMOS row
VSS                Metal1     bottom substrate tie rail
=================  =========  ===============================================

Verification
------------

``signoff run signoff/tia.toml`` passes DRC (the kit's deck), LVS, the
extraction, the TIA's own row and the planted layout fault, which takes the
leg off its middle segment and which LVS refuses. The row tia_ratio_spread
takes the TIA's DC transimpedance on each range with IN fed from a current
source (``benches/tia/transfer_tia.sp``) and holds the relative standard
deviation of their ratio over 30 fixed-seed samples to 0.35% at each of the
five corners. Of the specification's 3% window for the receiver's ratio,
the corners take about half, which leaves 0.5% in sigma for all mismatch,
shared in power between the TIA and the conveyor.

===========  ==========================================
Corner       tia_ratio_spread (sigma/mean, 30 samples)
===========  ==========================================
tt           0.121%
ss_hot       0.119%
ss_hot_bcs   0.119%
ss_cold      0.120%
ff_cold      0.121%
===========  ==========================================

These come from ``signoff run signoff/tia.toml`` in ``.ci/run`` on a clean
clone of commit b2bf2e9, which ends in SIGNOFF PASS, on the extracted TIA
with M8 in twenty fingers. With
M8 as a hundred 2 um units the same run read 0.105 to 0.109%. The mean
ratio of the TIA alone over the 30 samples is 4.740 at tt, not five,
because the chain's ratio also holds the conveyor's gain difference
between its two currents.

With all three blocks extracted, the two tightest rows of the receiver
over their 30 samples read as follows in the receiver's sign-off run
(``signoff run signoff/receiver.toml`` in ``.ci/run``, the run that the
README's table names):

===========  ==========================  ===========================
Corner       zt_ratio, mean +- 3 sigma   dvout0_mv, mean +- 3 sigma
===========  ==========================  ===========================
tt           4.949 to 5.051              -30.9 to 29.1
ss_hot       4.971 to 5.058              -28.7 to 25.2
ss_hot_bcs   5.019 to 5.107              -23.4 to 21.1
ss_cold      4.892 to 5.006              -37.4 to 33.7
ff_cold      4.934 to 5.050              -32.5 to 30.5
===========  ==========================  ===========================

Both stay within their limits (4.85 to 5.15, and 50 mV) at every corner.
With the former schematic TIA (one 1 um RF and one 2 um leg) the
receiver's run read 4.882 and -37.4 mV at ss_cold, and with the TIA and
core drawn and the bias still a schematic 4.888 and -37.9 mV.

In ``signoff/receiver.toml`` the TIA is listed with its layout, so every
chain bench runs the extracted TIA beside the extracted core.

Node capacitance
----------------

The figures below come from ``build/extracted/tia.spice``, written by
``signoff extract signoff/tia.toml tia``, read with the same awk line as
the core's (capacitors to VSS, and all capacitors on the net).

=================  ======================  ==================  ==================
Net                Schematic estimate      Extracted, to VSS   Extracted, total
=================  ======================  ==================  ==================
IN                 15 fF                   12.5 fF             22.4 fF
OUT                20 fF                   17.5 fF             43.3 fF
=================  ======================  ==================  ==================

IN's coupling beyond VSS is to off_b (3.3 fF), the leg (2.6 fF, mostly
across the TG's own strips), off_ref (2.1 fF), RANGE_ON and OUT (0.6 fF
each). OUT's total is over twice its estimate. Nearly all of the excess lies
along M8, where the drain track crosses the gates and the source strips:
14.6 fF to VDD and 4.9 fF to VB, both quiet nodes. With M8 as 100 units of
2 um the same track carried 15.7 fF to VDD and 14.0 fF to VB (49.9 fF in
all); the twenty 10 um fingers (see the failure note "M8 in a hundred
fingers") took a third of that off. These figures
hold only the wiring; the junctions are in the devices' own models. The
schematic of the TIA no longer carries estimated wire loads.
