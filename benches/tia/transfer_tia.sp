tia dc transimpedance on both ranges with IN fed from a current source

* SURROUNDINGS
* VB and IREF come from diodes at the currents that the bias block gives
* them, and a current source into IN stands for the conveyor. GATE is joined
* to IN as in the receiver.
vdd VDD 0 dc {vdd}
xm_bias VB VB VDD VDD sg13_hv_pmos w=40u l=0.5u ng=20 mm_ok=0
ibias VB 0 200u
xm_iref IREF IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=1 mm_ok=0
iiref IREF 0 10u
.param rng=0
vrange range_drive 0 dc {rng*vdd}
rrange range_drive RANGE 1k
iin 0 IN dc 0
cout OUT 0 500f
xtia IN IN OUT VB IREF RANGE RANGE_ON VDD 0 tia

* At -40 C the operating point can fail from the default start and fall back
* to a transient, so the sweep starts near the dark levels.
.nodeset v(IN)=0.95 v(OUT)=1.25

* LEAST-SQUARES SLOPE FROM 10 TO 90 PERCENT OF FULL SCALE
.control
set num_threads=1
let zt = vector(2)
let full = vector(2)
let full[0] = 10e-6
let full[1] = 50e-6
foreach range 0 1
  alterparam rng = $range
  reset
  let start = 0.1 * full[$range]
  let stop = 0.9 * full[$range]
  let step = full[$range] / 50
  dc iin $&start $&stop $&step
  let y = v(out)
  let x = start + step * vector(length(y))
  let slope = (mean(x*y) - mean(x)*mean(y)) / (mean(x*x) - mean(x)*mean(x))
  let zt[$range] = -slope / 1e3
  let points = length(y)
  let first = y[0]
  let last = y[points - 1]
  echo "range $range: $&points points, OUT from $&first to $&last V"
end
let zt50_kohm = zt[0]
let zt10_kohm = zt[1]
let zt_ratio = zt[0] / zt[1]
echo "zt50_kohm = $&zt50_kohm"
echo "zt10_kohm = $&zt10_kohm"
echo "zt_ratio = $&zt_ratio"
.endc
.end
