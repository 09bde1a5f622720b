bias generator block testbench

* SUPPLY AND REFERENCE
* The reference sink gets a soft compliance near 0 V, so it cannot drag IREF
* far below VSS while the supply ramps.
vdd VDD 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vss VSS 0 0
virefon iref_on 0 dc 1 pwl(0 1 1 1)
biref IREF VSS i = 10u * v(iref_on) * tanh(v(IREF, VSS) / 0.1)
riref IREF VSS 10meg

* LOADS
* The conveyors push VREF/RS each into Y. In the start-up runs that current is
* a conductance that only flows into VREF, and only once the supply can carry
* the conveyors and IREF has started them.
cvb VB VDD 400f
iload VSS VREF dc 40u ac 0
bconveyor conveyor_sense 0 v = 0.02 * ln(1 + exp(v(VREF, VSS) / 0.02)) * v(iref_on) * 0.5 * (1 + tanh((v(VDD, VSS) - 2.1) / 0.05))
gconveyor VSS VREF conveyor_sense 0 0

* DEVICE UNDER TEST
* The break ports meet through the Tian probe on a net of their own. Tying them
* to VREF would short the follower's drive node to its output.
xdut IREF VB VREF loop_drive loop_sense VDD VSS bias
vtian loop_sense loop_drive dc 0 ac 0
itian 0 loop_drive dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let idd_ua = -1e6 * i(vdd)
set supply = "$&v(VDD)"
echo "vb_v = $&v(VB)"
echo "idd_ua = $&idd_ua"

* VREF OVER LOAD
dc iload 40u 250u 5u
let vref = v(VREF)
let vref40_mv = 1000 * vref[0]
let vref250_mv = 1000 * vref[length(vref) - 1]
let vref_span_mv = 1000 * (vecmax(vref) - vecmin(vref))
let vds_follower_mv = 1000 * vecmin(v(loop_drive) - vref)
let vsd_tail_mv = 1000 * vecmin(v(VDD) - v(loop_drive))
echo "vref40_mv = $&vref40_mv"
echo "vref250_mv = $&vref250_mv"
echo "vref_span_mv = $&vref_span_mv"
echo "vds_follower_mv = $&vds_follower_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"

* LOOP AND IMPEDANCE AT 40 AND 250 UA
set pm_low = 180
set z_high = 0
set zpeak_high = 0
foreach load 40u 250u
  alter iload dc = $load
  alter @vtian[acmag] = 1
  alter @itian[acmag] = 0
  alter @iload[acmag] = 0
  ac dec 40 10 10g
  set voltage_plot = $curplot

  alter @vtian[acmag] = 0
  alter @itian[acmag] = 1
  ac dec 40 10 10g
  let tv = -{$voltage_plot}.v(loop_drive) / {$voltage_plot}.v(loop_sense)
  let iy = -i(vtian)
  let ti = -(iy - 1) / iy
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_mag = abs(loop_gain)
  let gain_deg = 180 / pi * cph(loop_gain)
  let points = vector(length(gain_mag))
  let last_above = vecmax((gain_mag ge 1) * points)
  let pm_deg = -999
  let unity_hz = 0
  if last_above < length(gain_mag) - 1
    let pm_deg = 180 + gain_deg[last_above]
    let unity_hz = real(frequency[last_above])
  end
  echo "loop at $load: margin $&pm_deg deg, unity gain at $&unity_hz Hz"
  if pm_deg < $pm_low
    set pm_low = $&pm_deg
  end

  alter @itian[acmag] = 0
  alter @iload[acmag] = 1
  ac dec 40 10 1g
  let zmag = abs(v(VREF))
  let z1g = zmag[length(zmag) - 1]
  let zpeak = vecmax(zmag)
  echo "impedance at $load: $&z1g Ohm at 1 GHz, $&zpeak Ohm at most"
  if z1g > $z_high
    set z_high = $&z1g
  end
  if zpeak > $zpeak_high
    set zpeak_high = $&zpeak
  end
end
echo "pm_vref_deg = $pm_low"
echo "zvref_ohm = $z_high"
echo "zvref_peak_ohm = $zpeak_high"

* NOISE AT VREF
* The input-referred figure is the VREF noise that reaches IN through the
* photodiode's 500 fF, which the replica conveyor does not cancel.
alter iload dc = 40u
alter @iload[acmag] = 1
noise v(VREF) iload dec 20 10 40meg
let vref_noise_uv = 1e6 * onoise_total
echo "vref_noise_uv = $&vref_noise_uv"
setplot previous
let density = onoise_spectrum
let hz = real(frequency)
let points = vector(length(hz))
let at_1meg = vecmax((hz le 1.0001e6) * points)
let noise_1meg_nv = 1e9 * density[at_1meg]
let noise_40meg_nv = 1e9 * density[length(density) - 1]
let count = length(hz)
let step_hz = hz[1, count - 1] - hz[0, count - 2]
let ipower = (density * 2 * pi * hz * 500f)^2
let vref_inoise_na = 1e9 * sqrt(mean(step_hz * (ipower[1, count - 1] + ipower[0, count - 2]) / 2) * (count - 1))
echo "vref_noise_1meg_nv = $&noise_1meg_nv"
echo "vref_noise_40meg_nv = $&noise_40meg_nv"
echo "vref_inoise_na = $&vref_inoise_na"

* START-UP
* Each run is held to the operating point at the same load, so a run that
* ends in another state never settles and prints 999.
alter @iload[acmag] = 0
alter iload dc = 0
set settle_ramp = 0
set settle_iref = 0
set vref_peak = 0
foreach conveyor_gain 66.7u 333u
  alter gconveyor gain = $conveyor_gain
  alter @virefon[pwl] = [ 0 1 1 1 ]
  op
  set op_plot = $curplot
  alter @vdd[pwl] = [ 0 0 10u $supply ]

  foreach iref_delay 0 20u
    if $iref_delay = 0
      set event = 10u
    else
      alter @virefon[pwl] = [ 0 0 20u 0 20.1u 1 ]
      set event = 20u
    end
    tran 10n 60u 0 20n
    let late = 0
    let unsettled = 0
    foreach node VREF VB
      let target = {$op_plot}.v($node)
      let outside = abs(v($node) - target) gt 0.01 * abs(target)
      let last_out = vecmax(outside * time)
      if last_out > late
        let late = last_out
      end
      if outside[length(time) - 1] > 0
        let unsettled = 1
      end
    end
    let settle = 1e6 * (late - $event)
    if settle < 0
      let settle = 0
    end
    if unsettled > 0
      let settle = 999
    end
    let peak = 1000 * vecmax(v(VREF))
    echo "start-up at $conveyor_gain, IREF after $iref_delay: settled in $&settle us, VREF up to $&peak mV"
    if $iref_delay = 0
      if settle > $settle_ramp
        set settle_ramp = $&settle
      end
    else
      if settle > $settle_iref
        set settle_iref = $&settle
      end
    end
    if peak > $vref_peak
      set vref_peak = $&peak
    end
  end
  alter @vdd[pwl] = [ 0 $supply 1 $supply ]
end
echo "settle_us = $settle_ramp"
echo "settle_iref_us = $settle_iref"
echo "startup_vref_peak_mv = $vref_peak"
.endc
.end
