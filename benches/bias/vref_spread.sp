bias generator VREF and M8 current under mismatch

* SURROUNDINGS
* IREF comes from a current source with 10 MOhm. VREF carries the Y currents
* of both conveyors in the dark on the 50 kOhm range, and VB drives a copy of
* the TIA's M8 whose drain sits where the TIA holds it.
vdd VDD 0 dc {vdd}
iref IREF 0 10u
riref IREF 0 10meg
iy VDD VREF 40u
xm8 d8 VB VDD VDD sg13_hv_pmos w=200u l=0.5u ng=100 mm_ok=0
vd8 d8 0 1.3
xdut IREF VB VREF VREF_LOOP VREF_LOOP VDD 0 bias

.control
set num_threads=1
op
let vref_mv = 1000 * v(VREF)
let vb_v = v(VB)
let i8_ua = 1e6 * i(vd8)
echo "vref_mv = $&vref_mv"
echo "vb_v = $&vb_v"
echo "i8_ua = $&i8_ua"
.endc
.end
