rx supply rejection from vdd to out
.include cells/receiver.sp
.include cells/rx.sp
.include benches/rx_fixture.sp
.include benches/rx_nodeset.sp


* Newton alone, from the nodesets; damped, and with a 1 TOhm shunt on every
* node for the slicer's idle diode nodes; see the failure note "Operating
* point of rx with its package"
.option nodedamping rshunt=1e12

vrange range_drive 0 dc {rng*vdd}
ipd pd 0 dc 0

* The ripple enters at the board side of the VDD package, dark, on each range.
.control
set num_threads=1
alterparam ramp = 0
reset
optran 1 0 0 0 1u 0
let worst30 = -1000
let at100 = -1000
foreach range 0 1
  alterparam rng = $range
  reset
  alter @vdd_board[acmag] = 1
  op
  ac dec 20 1e6 1e8
  let rejection = db(mag(v(out)))
  let band_worst = vecmax(rejection - 1000 * (real(frequency) gt 30.01e6))
  let last = length(rejection) - 1
  let top = rejection[last]
  echo "range $range: worst to 30 MHz $&band_worst dB, at 100 MHz $&top dB"
  * a NaN compares false both ways, so a failed operating point stops here
  if (band_worst > -200) & (band_worst < 200) & (top > -200) & (top < 200)
    if band_worst > worst30
      let worst30 = band_worst
    end
    if top > at100
      let at100 = top
    end
  else
    echo "error: no supply rejection on range $range"
    quit 1
  end
end
echo "worst30_db = $&worst30"
echo "at100_db = $&at100"
.endc
.end
