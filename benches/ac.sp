receiver ac response
.include cells/receiver.sp
.include benches/fixture.sp

* straight to ngspice's transient fallback; why: [spice] in signoff/receiver.toml
.option noopiter gminsteps=0 srcsteps=0

vdd vdd 0 dc {vdd}
ipd pd 0 dc 0 ac 1
xrx pd out range iref vdd 0 receiver

* CONVEYOR ALONE
* A second core and bias drive IN_HELD, which is held at the chain's own IN
* voltage, so the current into vhold is the conveyor's transfer to IN.
cpd_c pd_c 0 500f
ipd_c pd_c 0 dc 0 ac 1
xcore_c pd_c vref_c vc_c vb_c in_held range gm_c gm_c gr_c gr_c vdd 0 ccii_core
xbias_c iref_c vb_c vref_c va_c va_c vdd 0 bias
iref_c iref_c 0 dc 10u
rrefsrc_c iref_c 0 10meg
vhold in_held 0 dc 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let full = vector(2)
let full[0] = 10e-6
let full[1] = 50e-6
let bw = 0 * vector(2) + 1e12
let conveyor_bw = 0 * vector(2) + 1e12
let conveyor_peak = 0 * vector(2)

foreach range 0 1
  alterparam rng = $range
  reset
  foreach share 0 0.5 1
    let current = $share * full[$range]
    alter ipd dc = $&current
    alter ipd_c dc = $&current
    op
    let in_dc = v(xrx.in)
    alter vhold dc = $&in_dc
    ac dec 40 1e5 5e9
    wrdata ac{$range}_{$share}.txt mag(v(out))

    * chain
    let f3db = -1
    let conveyor_f3db = -1
    let gain = mag(v(out))
    let limit = gain[0] / sqrt(2)
    meas ac f3db when gain=limit fall=1
    let zt_ohm = gain[0]
    echo "range $range share $share: zt = $&zt_ohm Ohm, f3db = $&f3db Hz"
    if f3db <= 0
      echo "error: no -3 dB point on range $range at share $share"
      quit 1
    end
    if f3db < bw[$range]
      let bw[$range] = f3db
    end

    * conveyor to IN
    let transfer = mag(i(vhold))
    let transfer_dc = transfer[0]
    let transfer_limit = transfer_dc / sqrt(2)
    meas ac conveyor_f3db when transfer=transfer_limit fall=1
    let peak_db = 20 * log10(vecmax(transfer) / transfer[0])
    echo "range $range share $share: conveyor gain = $&transfer_dc, f3db = $&conveyor_f3db Hz, peaking = $&peak_db dB"
    if conveyor_f3db <= 0
      echo "error: no conveyor -3 dB point on range $range at share $share"
      quit 1
    end
    if conveyor_f3db < conveyor_bw[$range]
      let conveyor_bw[$range] = conveyor_f3db
    end
    if peak_db > conveyor_peak[$range]
      let conveyor_peak[$range] = peak_db
    end
  end
end

let bw50_mhz = bw[0] / 1e6
let bw10_mhz = bw[1] / 1e6
let conveyor50_mhz = conveyor_bw[0] / 1e6
let conveyor10_mhz = conveyor_bw[1] / 1e6
let conveyor_peak50_db = conveyor_peak[0]
let conveyor_peak10_db = conveyor_peak[1]
echo "bw50_mhz = $&bw50_mhz"
echo "bw10_mhz = $&bw10_mhz"
echo "conveyor50_mhz = $&conveyor50_mhz"
echo "conveyor10_mhz = $&conveyor10_mhz"
echo "conveyor_peak50_db = $&conveyor_peak50_db"
echo "conveyor_peak10_db = $&conveyor_peak10_db"
.endc
.end
