.subckt tia IN GATE OUT VB RANGE VDD VSS

* GAIN STAGE
xm_tia OUT GATE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8  $ 4.7 mS at tt, more width adds Cgs faster than gm
xm8 OUT VB VDD VDD sg13_hv_pmos w=200u l=0.5u ng=100     $ 100 bias units of 2u/0.5u for 1.0 mA

* FEEDBACK
* CF holds the TIA's pole below the conveyor's own peaking near 120 MHz, so the
* chain does not peak where both still have gain.
xrf OUT IN VSS rppd w=1u l=194.4u b=0                      $ 50.0 kOhm at tt
xcf OUT IN cap_cmim w=3.5u l=3.5u                          $ 18 fF, 31 fF with Cgd and RF's spread

* 10 KOHM LEG
xtg_n IN range_on leg VSS sg13_hv_nmos w=24u l=0.45u ng=4  $ 85 Ohm at tt, 210 Ohm at ss_hot
xtg_p IN range_off leg VDD sg13_hv_pmos w=4u l=0.4u ng=1   $ nearly off at IN, kept small
xr_leg OUT leg VSS rppd w=2u l=102.5u b=0                  $ trimmed from the chain for a ratio of 5.00 at tt
xc_leg OUT leg cap_cmim w=3.5u l=3.5u                      $ 19 fF

* RANGE DECODE
xinv1_n range_off RANGE VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv1_p range_off RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u
xinv2_n range_on range_off VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv2_p range_on range_off VDD VDD sg13_hv_pmos w=2u l=0.4u

* WIRE LOADS
xw_in IN VSS cparasitic c=15f
xw_out OUT VSS cparasitic c=20f

.ends tia
