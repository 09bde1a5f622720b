.subckt ccii X Y OUT D G_DRIVE G_SENSE HIGH VB VDD VSS

* INPUT PAIR
* M1 follows G onto X and M2 copies it onto Y. Short L keeps node G fast, and
* W/L = 40 puts both in moderate inversion at 20 uA.
xm1 D G_SENSE X VSS sg13_hv_nmos w=20u l=0.5u ng=4
xm2 G_DRIVE G_DRIVE Y VSS sg13_hv_nmos w=20u l=0.5u ng=4

* CURRENT MIRROR
* The M3 to M5 offset is the largest term of the zero-light difference,
* because it costs gm/I times V_T offset and gm/I differs between 20 and
* 100 uA. 20 um2 a device holds that offset down; a longer L would load
* node D further, and D already sets the conveyor's mode near 100 MHz.
xm3 D D VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xm4 G_DRIVE D S4 VDD sg13_hv_pmos w=20u l=1u ng=2
xm5 OUT D VDD VDD sg13_hv_pmos w=20u l=1u ng=2

* LOOP GAIN
* R4 (5.2 kOhm) degenerates M4 alone, so the positive loop gain
* gm4/gm3 * gm1/gm2 stays well below 1 under mismatch where the photodiode
* holds X, and it damps the mode near 100 MHz that rings after each edge.
xr4 VDD S4 VSS rppd w=2u l=40u b=0

* SOURCE RESISTOR
* Five equal segments: RS_A alone on the 10 kOhm range, all five on the
* 50 kOhm range. RS and R_REF are both rppd, so VREF/RS follows IREF. The
* switch is wide because its resistance adds to RS_A on the 10 kOhm range
* alone and would shift the dark output between ranges.
xrs_a X RS_MID VSS rppd w=2u l=44u b=0
xrs_b1 RS_MID RS_B1 VSS rppd w=2u l=44u b=0
xrs_b2 RS_B1 RS_B2 VSS rppd w=2u l=44u b=0
xrs_b3 RS_B2 RS_B3 VSS rppd w=2u l=44u b=0
xrs_b4 RS_B3 VSS VSS rppd w=2u l=44u b=0
xm_range RS_MID HIGH VSS VSS sg13_hv_nmos w=80u l=0.5u ng=8

* START-UP
* A trickle from VB lifts G off the rail once IREF is present.
xm_start G_DRIVE VB VDD VDD sg13_hv_pmos w=1u l=10u

.ends ccii
