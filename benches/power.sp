receiver supply power
.include cells/receiver.sp
.include benches/fixture.sp

vdd vdd 0 dc {vdd}
ipd pd 0 dc 0
xrx pd out range iref vdd 0 receiver

* Idle current is taken from a transient, because a failed operating point
* would silently turn into a transient one.
.control
set num_threads=1
let full = vector(2)
let full[0] = 10e-6
let full[1] = 50e-6
let power = vector(4)
foreach range 0 1
  alterparam rng = $range
  reset
  foreach share 0 1
    let current = $share * full[$range]
    alter ipd dc = $&current
    tran 1n 300n
    meas tran supply avg i(vdd) from=200n to=300n
    meas tran supply_v avg v(vdd) from=200n to=300n
    let power[2 * $range + $share] = -supply * supply_v * 1e3
  end
end
let power50_mw = power[0]
let power50_full_mw = power[1]
let power10_mw = power[2]
let power10_full_mw = power[3]
let power_mw = vecmax(power)
echo "power50_mw = $&power50_mw"
echo "power50_full_mw = $&power50_full_mw"
echo "power10_mw = $&power10_mw"
echo "power10_full_mw = $&power10_full_mw"
echo "power_mw = $&power_mw"
.endc
.end
