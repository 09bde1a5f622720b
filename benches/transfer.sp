receiver dc transfer
.include cells/receiver.sp
.include benches/fixture.sp

* ngspice's own 100 Newton iterations before gmin stepping, in place of the
* 3000 of [spice]: at the cold corners Newton fails here either way, and the
* 3000 doubled those samples' time for the same zt_ratio (see the failure
* note "Operating point of the extracted chain").
.option itl1=100

vdd vdd 0 dc {vdd}
* photocurrent in microamperes set by vlevel
vlevel level 0 dc 0
gpd pd 0 level 0 1e-6
xrx pd out range iref vdd 0 receiver

* SWEEP TO FULL SCALE, LEAST-SQUARES SLOPE FROM 10 TO 90 PERCENT
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel 0 10 0.1
wrdata transfer50.txt v(out)
let x = v(level) * 1e-6
let y = v(out)
let w = (x ge 0.999e-6) * (x le 9.001e-6)
let n = mean(w) * length(w)
let mx = mean(w*x) / mean(w)
let my = mean(w*y) / mean(w)
let zt50_kohm = -mean(w*(x - mx)*(y - my)) / mean(w*(x - mx)^2) / 1e3
alterparam rng = 1
reset
dc vlevel 0 50 0.5
wrdata transfer10.txt v(out)
let x = v(level) * 1e-6
let y = v(out)
let w = (x ge 4.995e-6) * (x le 45.005e-6)
let n = mean(w) * length(w)
let mx = mean(w*x) / mean(w)
let my = mean(w*y) / mean(w)
let zt10_kohm = -mean(w*(x - mx)*(y - my)) / mean(w*(x - mx)^2) / 1e3
let zt_ratio = dc1.zt50_kohm / zt10_kohm
echo "zt50_kohm = $&dc1.zt50_kohm"
echo "points50 = $&dc1.n"
echo "zt10_kohm = $&zt10_kohm"
echo "points10 = $&n"
echo "zt_ratio = $&zt_ratio"
.endc
.end
