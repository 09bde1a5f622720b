Design review
=============

The plan was broken before design began, by reading it against the
specification, and again after the first circuit, by running it at the
five corners, at eight crossings and in long mismatch runs. Findings 1 to 17
are those two reviews. Between and after them, reviewers who got only the
specification and the plan as it then stood ran short simulations against
it, and we found more faults while designing the blocks. Those findings are
numbered P1 onwards.

Unless a row says otherwise, every figure below comes from
``signoff run signoff/receiver.toml`` with the conveyor core extracted from
its layout and the TIA and bias as schematics, worst over the five corners
and, where the row has them, over the 30 fixed-seed mismatch samples of
each corner. Operating margins are V_DS less V_DSAT as the zero bench prints
them, least over dark and full scale on both ranges. Crossing figures come
from ``make crossings`` on the same circuit, without mismatch (see
"Crossing runs").

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 12 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 1
     - Zero-light difference: with one standing current for both ranges the
       sigma shares added to 53 to 59 mV at mean plus 3 sigma.
     - serious
     - Standing current follows RANGE (20 and 100 uA, RS switched at its VSS
       end), so RF I_S = 1.0 V on both ranges. Conveyor mirrors at 20 um2
       (see "Zero-light difference from the conveyor mirrors").
     - zero row, 30 samples at five corners; core_zero_spread
     - -37.4 to 33.6 mV at 3 sigma (ss_cold); core sigma 13.3 mV (ff_cold)
   * - 2
     - Main mirror against bandwidth: mirrors large enough for matching put
       the conveyor near 50 MHz.
     - serious
     - Photocurrent out of X, I_S per range, loop gain set by degeneration,
       node D kept to three devices.
     - ac rows, lowest of dark, half and full scale
     - bw50 72.9 MHz, bw10 169.9 MHz (ss_hot)
   * - 3
     - Flip mirror at M_TIA's density gives 300 mV at 3 sigma.
     - serious
     - M6 and M7 sized on their own (36u/3u), with wide-swing cascodes.
     - zero row
     - as finding 1
   * - 4
     - Conveyor headroom at ss_hot and 2.7 V.
     - serious
     - VREF at 0.6 V nominal; margins printed at every corner.
     - zero bench margins
     - M1 436, M4 307, M5 741 mV (ss_hot, 30 samples)
   * - 5
     - Transimpedance ratio near 5.2 from the TIA's 1/gm term and the
       conveyor's gain difference.
     - serious
     - R_leg trimmed at tt from the whole chain; TG NMOS sized alone.
     - zt_ratio row, 30 samples at five corners
     - 4.882 to 5.107 at 3 sigma (ss_cold)
   * - 6
     - Peaking highest at ss with bcs passives; the conveyor is a
       second-order section of its own.
     - serious
     - Fifth corner ss_hot_bcs; CF and C_leg set there; conveyor damped by
       R4.
     - step and loop rows
     - overshoot 8.6 % and 9.3 %, TIA margins 74.6 and 61.5 deg
       (ss_hot_bcs)
   * - 7
     - Conveyor loop closing through the shared Y node.
     - serious
     - VREF decoupled and measured with the real follower inside the
       receiver.
     - conveyor_loop (every sample), vref_margin
     - loop gain 0.317, VREF margin 67.1 deg (ss_hot_bcs)
   * - 8
     - VREF noise does not cancel between conveyors above 35 MHz.
     - moderate
     - R_REF filtered (by 1 pF since the bias was drawn, see the bias's
       capacitor table, "Bias generator layout"); the replica's X carries 500 fF
       like the photodiode.
     - noise row and its stretch row
     - 29.7 nA rms (ss_hot_bcs)
   * - 9
     - Overload and recovery not covered by any bench.
     - moderate
     - Overload bench with project rows.
     - overload_recovery, range_settle
     - 17.9 ns and 140.3 ns (ss_hot)

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 12 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 10
     - M_TIA leaves saturation at full scale where V_T is low (-105 mV at
       ff, 125 C, 2.7 V with wcs passives); the 50 kOhm bandwidth falls to
       57 MHz there.
     - serious
     - A dark offset sink at IN copied from the IREF diode (5 uA, 24 uA on
       the 10 kOhm range) raises the dark OUT by 0.24 V on both ranges (see
       "M_TIA out of saturation at full scale").
     - tia_headroom row; crossings
     - 256 mV (ss_hot, 30 samples); 200.5 mV and bw50 72.5 MHz at ff,
       125 C, 2.7 V, wcs; least at the crossings 200.3 mV
   * - 11
     - M6c out of saturation on the 50 kOhm range at four corners; VC was
       set for M7c at 100 uA.
     - serious
     - VC follows I_S: a quarter-size copy of the replica's M5 runs through
       a unit of M6c on a long unit of M6 (see "Flip mirror cascode bias").
     - flip_cascode_m6c and flip_cascode_m7c rows; crossings
     - M6c 159.6 mV, M7c 243.4 mV (ss_hot); least at the crossings
       M6c 98.0 mV (ff, 125 C, 3.6 V, wcs)
   * - 12
     - The ratio judged without mismatch, with 0.5 um RF and R_leg: mean
       less 3 sigma 4.862 at ss_cold over 300 samples.
     - serious
     - RF at 1 um and R_leg at 2 um wide, ratio trimmed again at tt.
     - zt_ratio row, 30 samples at five corners
     - as finding 5
   * - 13
     - The VREF follower device out of saturation at fast and hot.
     - moderate
     - The follower runs in weak inversion at a longer L with its level
       shift at a third of its density.
     - vref_follower_headroom row; crossings
     - 306.1 mV (ss_hot); 204.9 mV at ff, 125 C, 3.6 V, wcs
   * - 14
     - Power taken in the dark only.
     - minor
     - The power bench takes the worst of dark and full scale on both
       ranges.
     - power row
     - 6.48 mW (tt)
   * - 15
     - The TIA block bench loads IN with 150 fF, the core presents about
       44 fF.
     - minor
     - The model's block bench holds the TIA at the chain's operating
       point and adds the extracted core's own output admittance at IN
       (55 fF fitted at ss_cold); the TIA block bench carries 55 fF.
     - model_agreement row
     - 3.0 % at ss_hot, 0.8 to 1.9 % elsewhere (model bench)
   * - 16
     - VB kicked through M8's C_gd recovers over 100 ns and leaves a 0.2 to
       0.6 % tail 20 ns after an edge.
     - minor
     - VB's diode at 200 uA with 1.5 pF. The slow part is gone, but the
       chain's own ring keeps the 50 kOhm figure at 20 ns above 0.1 % at
       slow corners (see "VB recovery tail").
     - step bench, tail10_pct and tail50_pct; the model's PRBS15 eye
       records
     - 10 kOhm at most 0.03 %; 50 kOhm 0.21 % (ss_hot), 0.26 %
       (ss_hot_bcs); open (step_tail_slow_hot). Noise-free eye opening
       at full scale 98.5 to 100 % (model, ``make eyes``)
   * - 17
     - The kit's DRC deck misses wide lines beside wide lines and N+ areas
       only partly beyond 20 um of a tie.
     - serious (for the layout)
     - layout/check_rules.py measures both, with test layouts at and past
       each limit; a 'tool:' row records the gap.
     - the rule script's tests, ``make rules``, core:drc
     - 0 violations on the core; kit_deck_gaps

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The receiver as it stood with the core drawn (TIA and bias as schematics)
was run from a clean clone and read against the plan's next step, the TIA
and bias drawn. The figures in this table come from the runs named in
each row, with all three blocks extracted, unlike the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 12 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 18
     - The bias carried about 61 pF of MIM, 40,700 um2 of plates, 2.7
       times the drawn core, and five 82 um plates above the kit's largest
       MIM device (MIM.g, 5,625 um2).
     - serious (for the drawn bias)
     - Every capacitor held at what its loop margin or noise needs, written
       beside it; the damped 40 pF as eight 58 um plates; the plates over
       the block's own MOS rows and resistors, with Metal1 to Metal4 only
       under them (see "Bias generator layout" in the layout notes).
     - bias:drc (the kit's deck, MIM.g included); the area that
       ``signoff run signoff/bias.toml`` reports
     - 39,819 um2 (179.4 um by 222.0 um), of which 34,699 um2 is MIM
       (with the 2 pF on nref) against 40,712 um2 before; largest plate
       58 um square (3,364 um2); DRC clean (bias run)
   * - 19
     - VDD to OUT near 0 dB at 100 MHz on the 50 kOhm range, with the
       extracted core.
     - serious (for the data path)
     - A psrr bench on both ranges from 1 to 100 MHz and project rows on
       it, with the front end mended where they need it.
     - psrr_to_30mhz and psrr_at_100mhz on rx with the package, five
       corners (CI); both pending
     - see finding 19 under "Review of the data path"
   * - 20
     - The two tightest rows, zt_ratio and the zero-light difference, are
       decided by the TIA's layout; a plain drawing of RF, R_leg or the
       dark-offset sink loses their margin.
     - serious (for the drawn TIA)
     - RF and R_leg as ten and three equal 1.5 um segments interleaved
       FFFLFFLFFLFFF with dummies; the sink's 34 units in one
       common-centroid array with dummies; the TIA's own row over 30
       samples.
     - zt_ratio and zero_light_difference, 30 samples at five corners, on
       three extracted blocks; tia_ratio_spread
     - zt_ratio 4.892 to 5.107 at 3 sigma (ss_cold, ss_hot_bcs); zero-light
       -37.4 to 33.7 mV (ss_cold); tia_ratio_spread at most 0.121 %
       (ff_cold) (receiver and tia runs of commit b2bf2e9)
   * - 21
     - CI grew to 23 minutes with the core drawn; two more drawn blocks
       add to it.
     - moderate
     - M8 in twenty 10 um fingers in place of a hundred 2 um units; the
       costliest decks' operating points straight from ngspice's
       transient fallback and the loop bench at reltol=1e-3 (see
       "Operating point of the extracted chain"). No row, corner or sample
       dropped.
     - ``.ci/run`` time on a clean clone
     - 58.3 minutes (3495 s; the receiver's rows 2450 s with the data
       path's rows in CI, its faults 989 s, the other three runs alongside)
       for ``.ci/run`` on a clean clone of commit b2bf2e9, against the
       specification's aim of 30 minutes; over two hours, unfinished,
       before the fixes

Review of the data path
-----------------------

Revision 3 of the plan added a data path: a peak and a bottom detector, a
slicer with a squelched output RXD, a loss-of-signal flag LOS and an
acquire pulse, all as schematics behind the drawn front end. Its own review
found findings 22 to 26, which the plan answered before design. Finding 19
came from the review before it. The design then departed from the plan in
the places that "Data path" in the architecture notes describes, and a
reviewer who got only the specification and that changed plan reviewed it
again (P22 to P25). P26 came up while the blocks were designed.

Figures in this section come from ``signoff sim`` runs of the data path's
benches on this revision's cells, the front end's three blocks extracted:
rx_ac, psrr and the threshold bench without mismatch at the five corners
are also CI's rows; rxd, los and acquire at the five corners and the
threshold bench's 30 samples are ``make datapath`` and not in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 12 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 19
     - VDD to OUT near 0 dB at 100 MHz on the 50 kOhm range; a slicer that
       follows OUT's levels slowly takes the ripple into its decision.
     - serious (for the data path)
     - The psrr bench on rx with the package. Three paths were found: the
       conveyors (node D follows VDD and its current reaches IN through M4
       and M5, while the replica's copy lags through the flip mirror), the
       IREF copy into nref, and RANGE_ON. The last two are filtered (2 pF
       on nref, 10 kOhm and 1 pF on RANGE_ON); the conveyors' path is not
       mended (see "Supply rejection").
     - psrr_to_30mhz and psrr_at_100mhz, five corners (CI), pending
     - worst to 30 MHz -6.8 to -5.8 dB (ss_cold worst), at 100 MHz +0.6
       to +1.8 dB (ss_cold worst), both ranges, with the package; the front end
       alone with an ideal supply -9.4 to -13.9 dB and +0.6 to +2.0 dB on
       the 50 kOhm range, the 10 kOhm range -30.7 dB or better to 30 MHz
   * - 22
     - A LOS window of -50 to +50 % around 1 uA lets LOS deassert above the
       2 uA at which RXD must work, and RXD chatters after the light stops.
     - serious
     - Assert at 1 uA within -20 to +20 %, hysteresis 14/10 from rppd taps
       of one chain, LOS low at 2 and 10 uA p-p, RXD squelched by LOS.
     - los bench on rx, five corners (``make datapath``); los_assert_nominal
       and los_hysteresis_nominal on the threshold bench (CI)
     - on rx at five corners: assert 1.02 to 1.10 uA (50 kOhm) and 4.93 to
       5.35 uA (10 kOhm), hysteresis 1.41 to 1.50 (1.5015 on the 10 kOhm
       range at ss_hot_bcs), LOS low at 2 and 10 uA p-p, no RXD edge after
       the light stops; on the threshold bench without mismatch assert
       0.90 to 1.13 uA, hysteresis 1.41 to 1.48 (CI); over 28 samples at tt
       with the earlier chain assert 0.89 to 1.23 uA, hysteresis 1.39 to
       1.56: open
   * - 23
     - Droop and a RANGE change need opposite decays: a decay slow enough
       for 15-bit runs leaves RXD stuck for 2.3 to 10 us after a change.
     - serious
     - ACQ, about 300 ns on each RANGE_ON edge, joins the holds through
       45 kOhm so they reacquire at once, and the decay keeps its droop.
     - acquire bench on rx, five corners (``make datapath``)
     - LOS unchanged and RXD free of errors 0.14 to 0.29 us after each
       RANGE edge under 10 uA p-p at ss_hot and ss_hot_bcs (0.17 us at tt
       before the last changes); at ss_cold the run stopped at the second
       edge (timestep too small at the package's node), and tt and ff_cold
       were not rerun: open
   * - 24
     - Power-up in the dark: BOTTOM starts at VSS and TOP follows OUT up,
       so LOS falls in the dark for about 10 us.
     - serious
     - ACQ high from power-up for about 20 us; while it is high LOS can
       assert but not deassert.
     - the power-up that starts every transient bench of rx, read by the
       acquire bench (``make datapath``)
     - LOS high and no RXD edge through the ramp, ACQ released at 17.5 to
       20.7 us (ss_hot_bcs, ss_hot; 19.6 us at tt before the last changes)
   * - 25
     - RXD's edges (about 4 mA peak) bounce a shared supply through the
       package and reach OUT; a data path biased from VB would kick M8.
     - serious
     - RXD and LOS drivers on VDDD and VSSD with 10 pF of their own, every
       bias an IREF copy, every supply pin of the benches behind 1 nH and
       0.2 Ohm.
     - rxd bench on rx with the package, five corners (``make datapath``)
     - 2 uA p-p on 50 kOhm: 0 bit errors, RXD edges 0.36 to 0.88 ns at the
       five corners; 10 uA on 10 kOhm and full scale at a 10 dB extinction
       ratio on both ranges: 0 bit errors at tt and ss_hot (run before the
       acquire timer's Schmitt trigger and the slicer's dark offset)
   * - 26
     - At 60 MHz and 2 uA p-p a 10 mV threshold error alone gives 1.06 ns of
       duty-cycle distortion.
     - moderate
     - Threshold error within 5 mV at 3 sigma, rx's 50 kOhm bandwidth at
       least 70 MHz, distortion measured in every sample.
     - rx_bw_50k (CI); threshold_error_nominal and threshold_dcd_nominal
       (CI); the 30-sample rows (``make datapath``), pending
     - rx_bw_50k 71.6 MHz at ss_hot; threshold error without mismatch +2.1
       to +4.4 mV, distortion at most 0.22 ns (five corners); over 28
       samples at tt mean +2.3 mV, sigma 3.1 mV, so -7.0 to +11.7 mV at
       3 sigma, and 1.02 ns in the worst sample: open
   * - P22
     - The threshold bench read only the midpoint of TOP and BOTTOM, which
       leaves the slicer's own offset (7.4 mV at 3 sigma on the blocks at
       the time) out of the row.
     - serious
     - The bench finds the level at which RXD switches along a slow
       triangle of light after the data, and the row judges that level
       (see "Slicer offset and the threshold error").
     - threshold rows
     - as finding 26
   * - P23
     - The detectors' TOP less BOTTOM differs from OUT's swing by a few
       millivolts (more at ss_hot), and the LOS levels were read by
       dividing TOP less BOTTOM by its own value at 2 uA, which hid half of
       that difference.
     - serious
     - The levels are read in light: OUT's swing per uA (between its 10th
       and 90th percentiles) and the detectors' difference from it as an
       offset; the deassert level is also read from the light directly.
     - los bench and the threshold bench's LOS rows
     - detector difference -5.8 to -0.2 mV on rx at tt and ss_hot; deassert
       read in light and from TOP less BOTTOM within 0.1 uA (los bench, tt)
   * - P24
     - The psrr bench printed -1000 dB when its operating point failed, so
       both rows passed on NaN.
     - serious
     - The deck fails on a value that is not finite; its operating point is
       Newton's from the nodesets of rx.
     - psrr rows
     - as finding 19
   * - P25
     - ngspice's transient is silent, but the peak detectors rectify OUT's
       noise (about 1.4 mV rms at 40 MHz from the noise row's 27.5 nA),
       which by estimate adds about 5 mV to TOP less BOTTOM and moves the
       assert level about 10 % lower.
     - moderate
     - Not measured; the estimate stands beside the LOS rows, whose window
       (-20 to +20 %) the nominal levels leave room for at most corners.
     - none (estimate)
     - none
   * - P26
     - The plan held LOS high for the whole ACQ pulse, which changes it
       twice on every RANGE edge under light, against the plan's own
       "at most once".
     - moderate
     - While ACQ is high LOS can assert but not deassert (an AOI gate in
       the los block's hold logic), and ACQ joins the holds through
       45 kOhm instead of shorting them, so TOP less BOTTOM keeps the
       amplitude.
     - acquire bench's los_changes
     - as finding 23
   * - P27
     - The datasheet's table and curves and the README's front-end rows
       still showed the TIA with CF 32 fF after CF went to 25 fF.
     - minor
     - Written again from one whole run of the shipped netlist.
     - doc/characteristics.py, doc/plots.py
     - run of commit b2bf2e9

Findings of the project's reviews
---------------------------------

P1 to P4 came from the review of the revised plan, P5 to P8 from the
review of the changed plan, P9 to P13 from the block designs, P14 to P18
from the review of the corner repairs (a 4 to 5 flip mirror at the time),
and P19 to P21 from the review of the plan as built, with the core drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 12 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - P1
     - The start-up row passed with both conveyors dead: VREF, VB and OUT
       reach their dark values whether or not a conveyor carries current.
     - serious
     - settle_us also waits for X of both conveyors; a second run applies
       IREF 10 us after the ramp; each conveyor has a start-up PMOS on VB.
     - startup row (both runs)
     - 15.6 us (ss_hot)
   * - P2
     - conveyor_gain and pm_vref_deg taken at an unstated range and light
       level.
     - moderate
     - Highest loop gain and lowest margin of main and replica, dark and
       full scale, both ranges.
     - loop bench
     - as finding 7
   * - P3
     - Once drawn, ccii_core would have no break ports, so the conveyor loop
       could not be opened on the extracted core.
     - serious
     - ccii_core brings out G_DRIVE and G_SENSE of both conveyors as
       separate nets; receiver_open and receiver share one netlist.
     - loop bench on the extracted core; core:lvs
     - as finding 7
   * - P4
     - The plan dropped the project's own check of LU.b and the wide-metal
       spacing rules.
     - moderate
     - layout/check_rules.py.
     - as finding 17
     - as finding 17
   * - P5
     - A single cascode cannot hold M7 at M6's V_DS while I_S steps by five.
     - moderate
     - Wide-swing flip mirror: M6c from the same VC, gates taken above
       M6c.
     - flip mirror margin rows
     - M7 78.6 mV (ss_cold, 30 samples)
   * - P6
     - A rule script built like the kit's LU.b passes an N+ strip that is
       only partly beyond 20 um of a tie.
     - moderate
     - The script measures N+ outside wells less the 20 um tie zone.
     - the rule script's partial-strip test
     - as finding 17
   * - P7
     - The IREF source had no compliance and pulled its pin below ground.
     - minor
     - The start-up bench's source fades out near 0 V and follows one
       enable.
     - startup bench
     - as P1
   * - P8
     - The late-IREF run had no stated origin for its time.
     - minor
     - Both runs count from the end of the ramp, as the locked row does.
     - startup bench
     - as P1
   * - P9
     - At full scale OUT sat 0.5 V below V_GS(M_TIA).
     - moderate
     - as finding 10
     - tia_headroom row
     - as finding 10
   * - P10
     - 5 pF on VREF alone left a plain flipped follower with 3.5 deg of
       margin at 250 uA.
     - serious
     - A resistor and capacitor on the drive node and 20 pF of decoupling
       damped by 100 Ohm, besides 5 pF directly on VREF.
     - vref_margin row
     - as finding 7
   * - P11
     - VREF follows the rppd corner, 540 to 660 mV.
     - moderate
     - Headroom judged with the real VREF at every corner.
     - zero bench margins
     - as finding 4
   * - P12
     - IREF and VB were one net, which a subcircuit cannot join without a
       device.
     - serious
     - IREF has its own diode; VB is a mirror of it at twenty times the
       current (see "Reference pin not joined to VB").
     - every chain bench
     - all rows measured
   * - P13
     - The TIA sized alone let the conveyor's peaking through: 19.4 %
       overshoot at tt.
     - serious
     - CF raised, conveyor mirrors enlarged, R4 at 5.2 kOhm (see
       "Overshoot on the 50 kOhm range").
     - step rows
     - as finding 6
   * - P14
     - With the 4 to 5 flip mirror the zero row missed: 51.65 mV at
       ss_cold.
     - serious
     - Replica 1 to 1, dark offset from the IREF diode, wide RS switch,
       3 um flip mirror (see "Zero-light difference after the 4 to 5
       mirror").
     - zero row
     - as finding 1
   * - P15
     - RANGE had two thresholds: between them OUT rose to 2.39 V at tt.
     - serious
     - One decoder drives the leg and both RS switches (RANGE_ON).
     - range_mid_level row
     - see P19
   * - P16
     - VB and VREF came from one mirror chain 15 % off: VREF 0.675 V, M4
       margin -32 mV with IREF 20 % high.
     - serious
     - VREF from a unit copy of IREF into a long rppd, VB from its own
       mirror (see "VREF set through the VB mirror").
     - zero bench margins
     - VREF 0.599 V (tt)
   * - P17
     - VREF's recovery reached IN through the 4 to 5 mirror.
     - moderate
     - Replica 1 to 1 (see "VREF recovery seen through the 4 to 5
       mirror").
     - step bench, tail figures
     - as finding 16
   * - P18
     - The plan's text no longer described the circuit.
     - minor
     - The plan ("Receiver front end: architecture") rewritten to the
       circuit as built.
     - reading
     - none
   * - P19
     - With one decoder the switches still turned on at different RANGE_ON
       levels (RS and the sink near V_T, the TG near 1.6 V), so over about
       2 mV of RANGE OUT rose by 936 mV at tt. The overload bench's 10 mV
       steps missed it.
     - moderate
     - The decoder's first stage is a Schmitt trigger; the bench sweeps in
       1 mV steps both ways, dark and at 5 uA (see "RANGE with two
       thresholds").
     - range_mid_level row, every corner
     - 0.008 mV (ss_hot_bcs); 933.7 mV at tt with the old decoder
   * - P20
     - The start-up row read 50 us at tt and ss_cold: the final values came
       from an op that fell back to a transient from time zero, with VDD
       off.
     - serious
     - Final values from a third receiver on a DC supply (see "Start-up
       final values at time zero").
     - startup row
     - as P1
   * - P21
     - Without IREF the conveyors rest with G at VDD and PD near 2 V,
       drawing about 70 uA each, not with G near 0 V as the plan said.
     - minor
     - The plan's start-up section now says so. Recovery after IREF arrives
       takes about 5.5 us and lies inside the late run.
     - startup row, late run
     - as P1

Checks that found nothing
-------------------------

The review of the plan as built also ran these, with no fault found:
the zero-light difference without mismatch at all five corners (-1.1 to
-2.1 mV), the margins with IREF 20 % high and low at fast and hot corners
(least 68 mV, M6c at ff, 125 C, 2.7 V with wcs passives), the 50 kOhm
bandwidth at ss_hot with IREF 20 % low (68.3 MHz), the stability rows at
ff_cold, overload recovery, RANGE toggling under light and start-up with
RANGE high. It did not run prbs, the loop bench under mismatch, overload on
the 10 kOhm range, or IREF off by 20 % in the start-up, loop and step
benches.
