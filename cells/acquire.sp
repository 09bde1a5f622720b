.subckt acquire RANGE_ON IREF ACQ VDD VSS

* BIAS
xcopy nbias IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=2        ; 10 uA from the IREF diode
xdiode nbias nbias VSS VSS sg13_hv_nmos w=20u l=2u ng=10    ; ten 1 uA units
xpfeed pbias nbias VSS VSS sg13_hv_nmos w=10u l=2u ng=5     ; 5 uA
xpdiode pbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1     ; keeps the slew source's kicks off IREF

* POWER-UP TIMER
* The timer capacitor hangs from VDD, so its node follows the supply up and
* the timer runs from the start of the ramp. It then expires when the sink
* has pulled it about a PMOS threshold below VDD.
xct timer VDD cap_cmim w=38.5u l=38.5u                     ; 2.2 pF
xsink timer nbias VSS VSS sg13_hv_nmos w=2u l=20u          ; 100 nA, a tenth of a unit
xdet expired_n timer VDD VDD sg13_hv_pmos w=2u l=2u
xdet_load expired_n nbias VSS VSS sg13_hv_nmos w=2u l=2u   ; 1 uA

* TIMER OUTPUT
* expired_n rises over microseconds, so a Schmitt trigger takes it. Through
* plain inverters the chain sat in its linear region at the end of the
* power-up, and ngspice stopped there at ff_cold.
xtst_n1 tst_n expired_n VSS VSS sg13_hv_nmos w=1u l=0.45u
xtst_n2 running expired_n tst_n VSS sg13_hv_nmos w=1u l=0.45u
xtst_nf VDD running tst_n VSS sg13_hv_nmos w=1u l=0.45u
xtst_p1 tst_p expired_n VDD VDD sg13_hv_pmos w=2u l=0.4u
xtst_p2 running expired_n tst_p VDD sg13_hv_pmos w=2u l=0.4u
xtst_pf VSS running tst_p VDD sg13_hv_pmos w=2u l=0.4u
xexp_n expired running VSS VSS sg13_hv_nmos w=1u l=0.45u
xexp_p expired running VDD VDD sg13_hv_pmos w=2u l=0.4u

* RANGE_ON DELAY
* Both edges are slewed by 5 uA copies on one capacitor, so the delay is the
* same for either edge as long as the inverter's threshold sits near half
* the supply.
xslow_src slow_p pbias VDD VDD sg13_hv_pmos w=4u l=2u       ; 5 uA
xslow_up slow RANGE_ON slow_p VDD sg13_hv_pmos w=2u l=0.4u
xslow_down slow RANGE_ON slow_n VSS sg13_hv_nmos w=1u l=0.45u
xslow_sink slow_n nbias VSS VSS sg13_hv_nmos w=10u l=2u ng=5 ; 5 uA
xcslow slow VSS cap_cmim w=27u l=27u                       ; 1.1 pF

* DELAY THRESHOLD
xthr_n late slow VSS VSS sg13_hv_nmos w=1u l=0.45u
xthr_p late slow VDD VDD sg13_hv_pmos w=4u l=0.4u           ; threshold near half the supply

* EDGE PULSE
xlate_n late_b late VSS VSS sg13_hv_nmos w=1u l=0.45u
xlate_p late_b late VDD VDD sg13_hv_pmos w=2u l=0.4u
xrange_n range_b RANGE_ON VSS VSS sg13_hv_nmos w=1u l=0.45u
xrange_p range_b RANGE_ON VDD VDD sg13_hv_pmos w=2u l=0.4u
xeq_n1 steady RANGE_ON eq_n1 VSS sg13_hv_nmos w=1u l=0.45u  ; steady is low while RANGE_ON and late differ
xeq_n2 eq_n1 late_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xeq_n3 steady range_b eq_n3 VSS sg13_hv_nmos w=1u l=0.45u
xeq_n4 eq_n3 late VSS VSS sg13_hv_nmos w=1u l=0.45u
xeq_p1 steady range_b eq_p1 VDD sg13_hv_pmos w=2u l=0.4u
xeq_p2 eq_p1 late_b VDD VDD sg13_hv_pmos w=2u l=0.4u
xeq_p3 steady RANGE_ON eq_p3 VDD sg13_hv_pmos w=2u l=0.4u
xeq_p4 eq_p3 late VDD VDD sg13_hv_pmos w=2u l=0.4u

* OUTPUT
xacq_n1 ACQ steady acq_n VSS sg13_hv_nmos w=2u l=0.45u
xacq_n2 acq_n expired VSS VSS sg13_hv_nmos w=2u l=0.45u
xacq_p1 ACQ steady VDD VDD sg13_hv_pmos w=2u l=0.4u
xacq_p2 ACQ expired VDD VDD sg13_hv_pmos w=2u l=0.4u

* WIRE LOADS
xw_timer timer VSS cparasitic c=10f
xw_slow slow VSS cparasitic c=5f

.ends acquire
