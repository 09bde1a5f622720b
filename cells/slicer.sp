.subckt slicer OUT TOP BOTTOM LOS RXD IREF VDD VSS VDDD VSSD

* MIDPOINT
* The divider is also the decay of both hold capacitors, 1 MOhm a half, about
* 7 us with the holds and the midpoint capacitors. rhigh is used for its
* area, since only the ratio of the halves sets the threshold, and its spread
* keeps the decay between 4 and 10 us. The two capacitors make the same midpoint at once and hold
* it against the input pair's kick.
xmid_t1 TOP mid_t1 VSS rhigh w=0.5u l=36.8u b=0
xmid_t2 mid_t1 mid_t2 VSS rhigh w=0.5u l=36.8u b=0
xmid_t3 mid_t2 mid_t3 VSS rhigh w=0.5u l=36.8u b=0
xmid_t4 mid_t3 mid_t4 VSS rhigh w=0.5u l=36.8u b=0
xmid_t5 mid_t4 mid_t5 VSS rhigh w=0.5u l=36.8u b=0
xmid_t6 mid_t5 mid_t6 VSS rhigh w=0.5u l=36.8u b=0
xmid_t7 mid_t6 mid_t7 VSS rhigh w=0.5u l=36.8u b=0
xmid_t8 mid_t7 mid_t8 VSS rhigh w=0.5u l=36.8u b=0
xmid_t9 mid_t8 mid_t9 VSS rhigh w=0.5u l=36.8u b=0
xmid_t10 mid_t9 mid VSS rhigh w=0.5u l=36.8u b=0
xmid_b10 mid mid_b9 VSS rhigh w=0.5u l=36.8u b=0
xmid_b9 mid_b9 mid_b8 VSS rhigh w=0.5u l=36.8u b=0
xmid_b8 mid_b8 mid_b7 VSS rhigh w=0.5u l=36.8u b=0
xmid_b7 mid_b7 mid_b6 VSS rhigh w=0.5u l=36.8u b=0
xmid_b6 mid_b6 mid_b5 VSS rhigh w=0.5u l=36.8u b=0
xmid_b5 mid_b5 mid_b4 VSS rhigh w=0.5u l=36.8u b=0
xmid_b4 mid_b4 mid_b3 VSS rhigh w=0.5u l=36.8u b=0
xmid_b3 mid_b3 mid_b2 VSS rhigh w=0.5u l=36.8u b=0
xmid_b2 mid_b2 mid_b1 VSS rhigh w=0.5u l=36.8u b=0
xmid_b1 mid_b1 BOTTOM VSS rhigh w=0.5u l=36.8u b=0
xmid_ct TOP mid cap_cmim w=36.5u l=36.5u                                ; 2 pF each
xmid_cb mid BOTTOM cap_cmim w=36.5u l=36.5u

* BIAS
xbias_ref bias_n IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=2
xbias_diode bias_n bias_n VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* STAGE 1
* The loads return through one NMOS diode, which lifts the common mode for
* the NMOS pair of stage 2 and tracks its V_GS over corners.
xs1_tail s1_tail IREF VDD VDD sg13_hv_pmos w=32u l=2u ng=8            ; 40 uA
xs1_a s1_p OUT s1_tail s1_tail sg13_hv_pmos w=40u l=1u ng=8             ; area for the offset
xs1_b s1_n mid s1_tail s1_tail sg13_hv_pmos w=40u l=1u ng=8
xs1_ra s1_p s1_cm VSS rppd w=1u l=40u b=0                               ; 10 kOhm
xs1_rb s1_n s1_cm VSS rppd w=1u l=40u b=0
xs1_cm s1_cm s1_cm VSS VSS sg13_hv_nmos w=8u l=1u ng=2

* DARK OFFSET
* While LOS is high 5 uA is taken from stage 1's OUT side, about 17 mV at the
* input, so the chain rests saturated in the dark instead of at its balance,
* where its 56 dB would amplify noise and supply ripple.
xlos_inv_n los_b LOS VSS VSS sg13_hv_nmos w=1u l=0.45u
xlos_inv_p los_b LOS VDD VDD sg13_hv_pmos w=2u l=0.4u
xdark_src dark_src IREF VDD VDD sg13_hv_pmos w=4u l=2u ng=1             ; 5 uA
xdark_on dark_pull los_b dark_src VDD sg13_hv_pmos w=2u l=0.4u ng=1
xdark_diode dark_pull dark_pull VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xdark_sink s1_p dark_pull VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* STAGE 2
xs2_tail s2_tail bias_n VSS VSS sg13_hv_nmos w=20u l=2u ng=5           ; 50 uA
xs2_a s2_n s1_p s2_tail VSS sg13_hv_nmos w=20u l=0.5u ng=4
xs2_b s2_p s1_n s2_tail VSS sg13_hv_nmos w=20u l=0.5u ng=4
xs2_ra VDD s2_n VSS rppd w=0.5u l=28u b=0                               ; 15 kOhm
xs2_rb VDD s2_p VSS rppd w=0.5u l=28u b=0

* STAGE 3
xs3_tail s3_tail bias_n VSS VSS sg13_hv_nmos w=20u l=2u ng=5
xs3_a s3_n s2_p s3_tail VSS sg13_hv_nmos w=10u l=0.5u ng=2
xs3_b s3_p s2_n s3_tail VSS sg13_hv_nmos w=10u l=0.5u ng=2
xs3_ra VDD s3_n VSS rppd w=0.5u l=28u b=0
xs3_rb VDD s3_p VSS rppd w=0.5u l=28u b=0

* STAGE 4
xs4_tail s4_tail bias_n VSS VSS sg13_hv_nmos w=20u l=2u ng=5
xs4_a s4_n s3_p s4_tail VSS sg13_hv_nmos w=10u l=0.5u ng=2
xs4_b s4_p s3_n s4_tail VSS sg13_hv_nmos w=10u l=0.5u ng=2
xs4_ra VDD s4_n VSS rppd w=0.5u l=28u b=0
xs4_rb VDD s4_p VSS rppd w=0.5u l=28u b=0

* STAGE 5
xs5_tail s5_tail bias_n VSS VSS sg13_hv_nmos w=20u l=2u ng=5
xs5_a s5_n s4_p s5_tail VSS sg13_hv_nmos w=10u l=0.5u ng=2
xs5_b s5_p s4_n s5_tail VSS sg13_hv_nmos w=10u l=0.5u ng=2
xs5_ra VDD s5_n VSS rppd w=0.5u l=28u b=0
xs5_rb VDD s5_p VSS rppd w=0.5u l=28u b=0

* SINGLE-ENDED
* Both sides are mirrored to one node, which swings from rail to rail while
* the pair sits near VDD.
xse_tail se_tail bias_n VSS VSS sg13_hv_nmos w=8u l=2u ng=2             ; 20 uA
xse_a se_load_a s5_n se_tail VSS sg13_hv_nmos w=4u l=0.5u ng=1
xse_b se_load_b s5_p se_tail VSS sg13_hv_nmos w=4u l=0.5u ng=1
xse_load_a se_load_a se_load_a VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xse_load_b se_load_b se_load_b VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xse_up dark se_load_a VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xse_turn se_turn se_load_b VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xse_turn_diode se_turn se_turn VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
xse_down dark se_turn VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1

* OUTPUT STAGE
* RXD = NOR(dark, LOS), then two inverters into the 1 pF load.
xnor_p1 nor_s LOS VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=1
xnor_p2 light dark nor_s VDDD sg13_hv_pmos w=4u l=0.4u ng=1
xnor_n1 light LOS VSSD VSSD sg13_hv_nmos w=2u l=0.45u ng=1
xnor_n2 light dark VSSD VSSD sg13_hv_nmos w=2u l=0.45u ng=1
xbuf_n light_n light VSSD VSSD sg13_hv_nmos w=4u l=0.45u ng=1
xbuf_p light_n light VDDD VDDD sg13_hv_pmos w=8u l=0.4u ng=2
xdrive_n RXD light_n VSSD VSSD sg13_hv_nmos w=16u l=0.45u ng=4
xdrive_p RXD light_n VDDD VDDD sg13_hv_pmos w=32u l=0.4u ng=8

* DECOUPLING
* RXD takes about 3 mA for a nanosecond on each edge. The output stage's own
* 10 pF supplies it, so the package's 1 nH sees a slower current. The
* converter and the data path's logic switch on VDD, which gets 5 pF.
xdecouple1 VDDD VSSD cap_cmim w=58u l=58u
xdecouple2 VDDD VSSD cap_cmim w=58u l=58u
xdecouple3 VDD VSS cap_cmim w=58u l=58u

* WIRING
xw_mid mid VSS cparasitic c=5f
xw_dark dark VSS cparasitic c=5f
xw_rxd RXD VSSD cparasitic c=20f

.ends slicer
