rx ac response with the data path on out
.include cells/receiver.sp
.include cells/rx.sp
.include benches/rx_fixture.sp
.include benches/rx_nodeset.sp

* Newton alone, from the nodesets; damped, and with a 1 TOhm shunt on every
* node for the slicer's idle diode nodes; see the failure note "Operating
* point of rx with its package"
.option nodedamping rshunt=1e12

vrange range_drive 0 dc 0
ipd pd 0 dc 0 ac 1

.control
set num_threads=1
alterparam ramp = 0
reset
optran 1 0 0 0 1u 0
let bw = 1e12
foreach current 0 5e-6 10e-6
  alter ipd dc = $current
  op
  ac dec 40 1e5 2e9
  let gain = mag(v(out))
  let limit = gain[0] / sqrt(2)
  let f3db = -1
  meas ac f3db when gain=limit fall=1
  if f3db <= 0
    echo "error: no -3 dB point at $current A"
    quit 1
  end
  let zt_ohm = gain[0]
  echo "light $current A: zt = $&zt_ohm Ohm, f3db = $&f3db Hz"
  if f3db < bw
    let bw = f3db
  end
end
let bw50_mhz = bw / 1e6
echo "bw50_mhz = $&bw50_mhz"
.endc
.end
