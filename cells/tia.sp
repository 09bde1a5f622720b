.subckt tia IN GATE OUT VB IREF RANGE RANGE_ON VDD VSS

* GAIN STAGE
xm_tia OUT GATE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8  $ 4.7 mS at tt, more width adds Cgs faster than gm
* M8 is drawn in 10 um fingers, because the extraction simulates every
* finger as a device of its own and a hundred 2 um units tripled the chain's
* run time. The VB diode keeps its 2 um units, and the wider fingers carry
* 7% less at the same V_GS (0.99 mA at tt against 1.06 mA).
xm8 OUT VB VDD VDD sg13_hv_pmos w=200u l=0.5u ng=20      $ five times VB's diode for 1.0 mA

* FEEDBACK
* CF holds the TIA's pole below the conveyor's own peaking near 120 MHz, so the
* chain does not peak where both still have gain.
* RF and R_leg are segments of one width, interleaved in the layout, so that
* their ratio holds over process, temperature and gradients. Each segment adds
* two end resistances (17.5 Ohm each at 2 um, inverse in width), so the lengths
* are set for the totals. At 1.5 um the ratio's mismatch is that of the former
* 1 um RF and 2 um leg; a wider RF adds capacitance along its length, which
* costs 50 kOhm bandwidth at equal overshoot.
xrf1 OUT rf1 VSS rppd w=1.5u l=28.81u b=0                  $ ten segments, 50.0 kOhm at tt
xrf2 rf1 rf2 VSS rppd w=1.5u l=28.81u b=0
xrf3 rf2 rf3 VSS rppd w=1.5u l=28.81u b=0
xrf4 rf3 rf4 VSS rppd w=1.5u l=28.81u b=0
xrf5 rf4 rf5 VSS rppd w=1.5u l=28.81u b=0
xrf6 rf5 rf6 VSS rppd w=1.5u l=28.81u b=0
xrf7 rf6 rf7 VSS rppd w=1.5u l=28.81u b=0
xrf8 rf7 rf8 VSS rppd w=1.5u l=28.81u b=0
xrf9 rf8 rf9 VSS rppd w=1.5u l=28.81u b=0
xrf10 rf9 IN VSS rppd w=1.5u l=28.81u b=0
xcf OUT IN cap_cmim w=4.0u l=4.0u                          $ 25 fF, 50 kOhm bandwidth with 350 fF on OUT, overshoot at ss_hot_bcs

* DARK OFFSET
* IN gives up 5 uA on the 50 kOhm range and 24 uA on the 10 kOhm range, so
* OUT rests near 0.24 V above V_GS(M_TIA) on both ranges and M_TIA stays
* saturated at full scale. The ratio is that of the DC feedback seen from IN
* (48.3 and 10.0 kOhm), not five. The current is copied from the IREF diode,
* not from VREF, so VREF's errors still cancel between the conveyors, and
* not from VB, which M8 kicks on every edge.
xoff_ref off_ref IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=1          $ copy of the IREF diode, 10 uA
xoff_cap off_ref VSS cap_cmim w=40u l=40u                          $ 2.4 pF against IN's kick through Cgd
xoff_diode off_ref off_ref VSS VSS sg13_hv_nmos w=20u l=8u ng=10   $ ten 1 uA units
xoff_a IN off_ref VSS VSS sg13_hv_nmos w=10u l=8u ng=5             $ five units
xoff_b off_b off_ref VSS VSS sg13_hv_nmos w=38u l=8u ng=19         $ nineteen more on the 10 kOhm range
xoff_switch IN RANGE_ON off_b VSS sg13_hv_nmos w=4u l=0.45u ng=1

* 10 KOHM LEG
xtg_n IN RANGE_ON leg VSS sg13_hv_nmos w=24u l=0.45u ng=4  $ 85 Ohm at tt, 210 Ohm at ss_hot
xtg_p IN range_off leg VDD sg13_hv_pmos w=4u l=0.4u ng=1   $ nearly off at IN, kept small
xr_leg1 OUT leg1 VSS rppd w=1.5u l=26.02u b=0               $ trimmed from the chain for a ratio of 5.00 at tt
xr_leg2 leg1 leg2 VSS rppd w=1.5u l=26.02u b=0
xr_leg3 leg2 leg VSS rppd w=1.5u l=26.02u b=0
xc_leg OUT leg cap_cmim w=4.2u l=4.2u                      $ 27 fF

* RANGE DECODE
* RANGE_ON also switches RS in both conveyors, so the leg and I_S change at
* one threshold. The first stage is a Schmitt trigger, so RANGE_ON never
* rests between the RS switches' threshold (near V_T) and the leg's (near
* 1.6 V, since the TG's source sits at IN). In that band 100 uA of I_S and
* the 24 uA sink would meet the 50 kOhm feedback and lift OUT by a volt.
xst_n1 st_n RANGE VSS VSS sg13_hv_nmos w=1u l=0.45u
xst_n2 range_off RANGE st_n VSS sg13_hv_nmos w=1u l=0.45u
xst_nf VDD range_off st_n VSS sg13_hv_nmos w=1u l=0.45u          $ feedback, sets the upper threshold
xst_p1 st_p RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u
xst_p2 range_off RANGE st_p VDD sg13_hv_pmos w=2u l=0.4u
xst_pf VSS range_off st_p VDD sg13_hv_pmos w=2u l=0.4u           $ feedback, sets the lower threshold
xinv2_n range_high range_off VSS VSS sg13_hv_nmos w=4u l=0.45u
xinv2_p range_high range_off VDD VDD sg13_hv_pmos w=8u l=0.4u

* The inverter holds RANGE_ON at VDD on the 10 kOhm range, and the RS
* switches and the TG would pass VDD's ripple to IN. The RC is filtered to
* VSS instead, and settles in about 15 ns with both RS switches on it.
xr_on1 range_high range_mid VSS rppd w=1u l=19u b=0           $ 10 kOhm in two segments
xr_on2 range_mid RANGE_ON VSS rppd w=1u l=19u b=0
xc_on RANGE_ON VSS cap_cmim w=26u l=26u                       $ 1 pF

.ends tia
