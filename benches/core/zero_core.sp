conveyor core dark current at IN on both ranges

* SURROUNDINGS
* VREF and VB come from ideal sources at their chain values. IN is held at
* V_GS of an M_TIA copy at 1 mA, the TIA's virtual ground, and the current
* that the core leaves there is read from that source.
vdd VDD 0 dc {vdd}
vref VREF 0 dc 0.6
xm_bias VB VB VDD VDD sg13_hv_pmos w=40u l=0.5u ng=20 mm_ok=0
ibias VB 0 200u
xm_tia vgs vgs 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 mm_ok=0
itia VDD vgs 1m
ein IN 0 vgs 0 1
.param rng=0
vrange RANGE 0 dc {rng*vdd}
cpd PD 0 500f
xcore PD VREF VC VB IN RANGE G_MAIN G_MAIN G_REPLICA G_REPLICA VDD 0 ccii_core

.control
set num_threads=1
let dark = vector(2)
foreach range 0 1
  alterparam rng = $range
  reset
  op
  let drawn = -i(ein)
  let dark[$range] = drawn
  echo "range $range: $&drawn A drawn from IN, X at $&v(pd) V, VC at $&v(vc) V"
end
let in50_ua = dark[0] * 1e6
let in10_ua = dark[1] * 1e6
let dvout0_mv = (50e3 * dark[0] - 10e3 * dark[1]) * 1e3
echo "in50_ua = $&in50_ua"
echo "in10_ua = $&in10_ua"
echo "dvout0_mv = $&dvout0_mv"
.endc
.end
