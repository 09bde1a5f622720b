.subckt detector OUT TOP BOTTOM ACQ IREF VDD VSS

* TOP DETECTOR
* The pair's excess current goes into a diode and is mirrored four times
* into TOP, so the loop only charges TOP up.
xtop_tail top_tail IREF VDD VDD sg13_hv_pmos w=16u l=2u ng=4          ; 20 uA
xtop_in top_mirror OUT top_tail top_tail sg13_hv_pmos w=20u l=1u ng=4
xtop_fb top_excess TOP top_tail top_tail sg13_hv_pmos w=20u l=1u ng=4
xtop_diode top_mirror top_mirror VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xtop_copy top_excess top_mirror VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xtop_rect top_excess top_excess VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xtop_turn top_pull top_excess VSS VSS sg13_hv_nmos w=2u l=1u ng=1
xtop_pull top_pull top_pull VDD VDD sg13_hv_pmos w=2u l=1u ng=1
xtop_charge TOP top_pull VDD VDD sg13_hv_pmos w=4u l=1u ng=2
xtop_hold TOP VSS cap_cmim w=36.5u l=36.5u                              ; 2 pF

* BOTTOM DETECTOR
xbot_tail bot_tail IREF VDD VDD sg13_hv_pmos w=16u l=2u ng=4
xbot_in bot_excess OUT bot_tail bot_tail sg13_hv_pmos w=20u l=1u ng=4
xbot_fb bot_mirror BOTTOM bot_tail bot_tail sg13_hv_pmos w=20u l=1u ng=4
xbot_diode bot_mirror bot_mirror VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xbot_copy bot_excess bot_mirror VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xbot_rect bot_excess bot_excess VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xbot_charge BOTTOM bot_excess VSS VSS sg13_hv_nmos w=4u l=1u ng=2
xbot_hold BOTTOM VSS cap_cmim w=36.5u l=36.5u

* ACQUIRE
* ACQ switches 45 kOhm of rppd across the holds. Both loops keep their peaks
* while the difference decays in about 45 ns, so TOP less BOTTOM never
* collapses. rhigh's spread made the decay three times slower when cold.
xacq TOP ACQ acq_r1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xacq_r1 acq_r1 acq_r2 VSS rppd w=1u l=57.7u b=0
xacq_r2 acq_r2 acq_r3 VSS rppd w=1u l=57.7u b=0
xacq_r3 acq_r3 BOTTOM VSS rppd w=1u l=57.7u b=0

* WIRING
xw_top TOP VSS cparasitic c=10f
xw_bottom BOTTOM VSS cparasitic c=10f

.ends detector
