* RX BENCH SURROUNDINGS
.param rng=0          ; 1 selects the 10 kOhm range

* Transient benches start from a power-up, because the data path's holds and
* timers have no operating point that ngspice finds reliably: both supplies
* ramp from 0 in 10 us, ACQ ends near 20 us, and the light starts at 40 us.
* The AC benches set ramp to 0 and take an operating point.
.param ramp=1
.param light_delay=40u

.include benches/package.sp

iref iref 0 dc 10u
rrefsrc iref 0 10meg
crefpin iref 0 1p     ; the pin's pad
cpd pd 0 500f
rrange range_drive range 1k
crxd rxd 0 1p
clos los 0 1p

xrx pd range iref out rxd los vdd vss vddd vssd rx
