receiver overload and range change
.include cells/receiver.sp

vdd vdd 0 dc {vdd}
cpd pd 0 500f
cload out 0 500f
iref iref 0 dc 10u
rrefsrc iref 0 10meg

* EVENTS
* 100 uA on the 50 kOhm range from 100 to 300 ns, then dark; 5 uA from
* 1.5 us, with RANGE raised at 2 us and lowered at 3 us through 1 kOhm.
vlight light 0 pwl(0 0 100n 0 101n 100 300n 100 301n 0 1.5u 0 1.501u 5)
gpd pd 0 light 0 1e-6
vrange range_drive 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
rrange range_drive range 1k
xrx pd out range iref vdd 0 receiver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 4u 0 0.2n
wrdata overload.txt v(out)

* RANGE AT MID-LEVEL
* A dark DC sweep of RANGE from rail to rail. OUT must stay between its two
* end values, which it cannot if I_S and the feedback switch apart.
op
let top = v(vdd)
dc vrange 0 $&top 0.01
let out_dc = v(out)
let low_end = out_dc[0]
let high_end = out_dc[length(out_dc) - 1]
let upper = vecmax(out_dc) - max(low_end, high_end)
let lower = min(low_end, high_end) - vecmin(out_dc)
let range_mid_excess_mv = max(upper, lower) * 1e3
echo "range_mid_excess_mv = $&range_mid_excess_mv"
.endc
.end
