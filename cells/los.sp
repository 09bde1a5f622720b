.subckt los TOP BOTTOM ACQ IREF LOS VDD VSS VDDD VSSD

* TAIL BIAS
* The tail is copied once more through a wide PMOS diode, so that it stays
* saturated with TOP at 1.41 V on a 2.7 V supply. A direct IREF copy needs
* about 0.4 V across it, which ss_cold does not leave.
xcopy nref IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=2          ; 10 uA from the IREF diode
xnref nref nref VSS VSS sg13_hv_nmos w=8u l=4u ng=2
xnfeed pref nref VSS VSS sg13_hv_nmos w=8u l=4u ng=2
xpref pref pref VDD VDD sg13_hv_pmos w=48u l=4u ng=6          ; low overdrive for the tail's headroom
xtail tail pref VDD VDD sg13_hv_pmos w=96u l=4u ng=12        ; 20 uA

* LEVEL
* The tail enters the chain at s1 (all 14 segments between the sources) while
* LOS is high, and at t1 (twelve less two, ten) while it is low, so the
* hysteresis is 14/10. It reads 0.02 to 0.05 higher on a changing amplitude,
* with the comparator's delay, so 1.40 sits in the middle of its window. The
* switches carry the tail current in series with its source, so their
* resistance does not enter the level.
xhigh s1 gate_high tail VDD sg13_hv_pmos w=8u l=0.4u ng=2
xlow t1 gate_low tail VDD sg13_hv_pmos w=8u l=0.4u ng=2
xr1 s1 r1 VSS rppd w=2u l=3.29u b=0                ; 14 equal segments of 455 Ohm, trimmed for 1.0 uA at tt in light
xr2 r1 t1 VSS rppd w=2u l=3.29u b=0
xr3 t1 r3 VSS rppd w=2u l=3.29u b=0
xr4 r3 r4 VSS rppd w=2u l=3.29u b=0
xr5 r4 r5 VSS rppd w=2u l=3.29u b=0
xr6 r5 r6 VSS rppd w=2u l=3.29u b=0
xr7 r6 r7 VSS rppd w=2u l=3.29u b=0
xr8 r7 r8 VSS rppd w=2u l=3.29u b=0
xr9 r8 r9 VSS rppd w=2u l=3.29u b=0
xr10 r9 r10 VSS rppd w=2u l=3.29u b=0
xr11 r10 r11 VSS rppd w=2u l=3.29u b=0
xr12 r11 r12 VSS rppd w=2u l=3.29u b=0
xr13 r12 r13 VSS rppd w=2u l=3.29u b=0
xr14 r13 s2 VSS rppd w=2u l=3.29u b=0

* COMPARATOR
* The pair trips where both halves carry half the tail, so TOP less BOTTOM
* equals the drop between s1 and s2. Each body is tied to its own source.
xtop dtop TOP s1 s1 sg13_hv_pmos w=24u l=2u ng=4             ; area for the offset
xbottom sig BOTTOM s2 s2 sg13_hv_pmos w=24u l=2u ng=4
xdiode dtop dtop VSS VSS sg13_hv_nmos w=6u l=2u ng=2         ; short for speed, its offset still a third of the pair's
xmirror sig dtop VSS VSS sg13_hv_nmos w=6u l=2u ng=2
xgain nosig sig VSS VSS sg13_hv_nmos w=6u l=2u ng=2          ; the diode's size at its current
xload nosig pref VDD VDD sg13_hv_pmos w=48u l=4u ng=6        ; 10 uA, off IREF so that its swing does not kick it

* LOGIC
* While ACQ is high LOS can assert but not deassert, so a RANGE change under
* light leaves it low and a power-up in the dark leaves it high.
xhold_n1 hold_b nosig VSS VSS sg13_hv_nmos w=1u l=0.45u
xhold_n2 hold_b ACQ hold_n VSS sg13_hv_nmos w=2u l=0.45u
xhold_n3 hold_n los_b VSS VSS sg13_hv_nmos w=2u l=0.45u
xhold_p1 hold_p nosig VDD VDD sg13_hv_pmos w=4u l=0.4u
xhold_p2 hold_b ACQ hold_p VDD sg13_hv_pmos w=4u l=0.4u
xhold_p3 hold_b los_b hold_p VDD sg13_hv_pmos w=4u l=0.4u
xinv1_n los_b hold_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv1_p los_b hold_b VDD VDD sg13_hv_pmos w=2u l=0.4u
xinv2_n hold_late los_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv2_p hold_late los_b VDD VDD sg13_hv_pmos w=2u l=0.4u
xinv3_n los_late hold_late VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv3_p los_late hold_late VDD VDD sg13_hv_pmos w=2u l=0.4u

* SWITCH DRIVE
* Each switch turns on at once and off two gate delays later. With both off
* for a moment the tail node jumped by 0.3 V, and the comparator rang for
* 50 ns on the deassert edge before it settled.
xgh_n1 gate_high los_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xgh_n2 gate_high los_late VSS VSS sg13_hv_nmos w=1u l=0.45u
xgh_p1 gh_p los_b VDD VDD sg13_hv_pmos w=4u l=0.4u
xgh_p2 gate_high los_late gh_p VDD sg13_hv_pmos w=4u l=0.4u
xgl_n1 gate_low hold_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xgl_n2 gate_low hold_late VSS VSS sg13_hv_nmos w=1u l=0.45u
xgl_p1 gl_p hold_b VDD VDD sg13_hv_pmos w=4u l=0.4u
xgl_p2 gate_low hold_late gl_p VDD sg13_hv_pmos w=4u l=0.4u

* OUTPUT
xout_n LOS hold_b VSSD VSSD sg13_hv_nmos w=6u l=0.45u ng=2
xout_p LOS hold_b VDDD VDDD sg13_hv_pmos w=12u l=0.4u ng=2

* WIRE LOADS
xw_sig sig VSS cparasitic c=5f
xw_tail tail VSS cparasitic c=10f
xw_hold hold_b VSS cparasitic c=10f

.ends los
