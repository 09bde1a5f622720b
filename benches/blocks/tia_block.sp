tia block testbench

vdd VDD 0 {vdd}
vss VSS 0 0

* BIAS
xm_bias VB VB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
ibias VB 0 10u
xm_iref IREF IREF VDD VDD sg13_hv_pmos w=8u l=2u ng=1   $ as the IREF diode in bias
iiref IREF 0 10u

* INPUT AND LOAD
iin 0 IN dc 0 ac 1
cin IN 0 55f         $ extracted core at IN, as the model bench fits it
cload OUT 0 500f

* LOOP BREAK
vprobe GATE IN dc 0 ac 0
iprobe 0 GATE dc 0 ac 0

* RANGE
erange range_source 0 VDD 0 0
rrange range_source RANGE 1k

* THRESHOLD REPLICA
* It must stay the size of M_TIA in the cell.
xm_vt vt_drain vt_gate 0 0 sg13_hv_nmos w=40u l=0.45u ng=8
vvt_gate vt_gate 0 0.8
vvt_drain vt_drain 0 1.0

xdut IN GATE OUT VB IREF RANGE range_on VDD VSS tia

.control
set noaskquit

* THRESHOLD
* Extrapolated from sqrt(Id) of the replica at its steepest point.
dc vvt_gate 0.2 2.5 0.005
let root = sqrt(abs(i(vvt_drain)))
let slope = deriv(root)
let peak = vecmax(slope)*0.999
meas dc vgs_peak find v(vt_gate) when slope=peak rise=1
meas dc root_peak find root when slope=peak rise=1
let vt = vgs_peak - root_peak/peak
set vt = "$&vt"
echo "vt_tia = $vt"

foreach range 50 10
  if $range = 50
    alter erange gain=0
    set full = 10u
  else
    alter erange gain=1
    set full = 50u
  end

* DARK OPERATING POINT
  alter iin dc=0
  op
  let vout_dark = v(OUT)
  let vgs_dark = v(GATE)
  let supply = -i(vdd)*1e3
  set vgs_dark = "$&vgs_dark"
  echo "vout_dark{$range} = $&vout_dark"
  echo "supply{$range}_ma = $&supply"

* TRANSIMPEDANCE
* Least-squares slope from 10% to 90% of full scale.
  let start = 0.1*$full
  let stop = 0.9*$full
  let step = $full/50
  dc iin $&start $&stop $&step
  let y = v(OUT)
  let x = $full*(0.1 + 0.02*vector(length(y)))
  let zt = -(mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))/1e3
  echo "zt{$range}_kohm = $&zt"

* SATURATION MARGIN AT FULL SCALE
  dc iin $full $full 1u
  let margin = (v(OUT) - ($vgs_dark - $vt))*1e3
  echo "saturation{$range}_mv = $&margin"

* SMALL SIGNAL, DARK AND FULL SCALE
  foreach level 0 1
    if $level = 0
      alter iin dc=0
      set tag = ""
    else
      alter iin dc=$full
      set tag = "_full"
    end

    ac dec 40 1k 10g
    let zrel = abs(v(OUT))/abs(v(OUT)[0])
    let phase = 180/pi*(cph(v(OUT)) - cph(v(OUT))[0])
    meas ac f3 when zrel=0.7071 fall=1
    meas ac f0 when phase=-90 fall=1
    meas ac q find zrel at=f0
    let bw = f3/1e6
    let peaking = db(vecmax(zrel))
    echo "bw{$range}{$tag}_mhz = $&bw"
    echo "peaking{$range}{$tag}_db = $&peaking"
    echo "q{$range}{$tag} = $&q"

* Tian probe, voltage then current injection at the GATE side of the break.
    alter iin acmag=0
    alter vprobe acmag=1
    ac dec 40 1k 10g
    set voltage_run = $curplot
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 40 1k 10g
    let vx1 = {$voltage_run}.gate
    let ix1 = {$voltage_run}.vprobe#branch
    let vx2 = gate
    let ix2 = vprobe#branch
    let tloop = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)
    meas ac fc when tdb=0 fall=1
    meas ac phase_fc find tph at=fc
    let pm = 180 + phase_fc
    let fc_mhz = fc/1e6
    let t0 = abs(tloop[0])
    echo "pm{$range}{$tag}_deg = $&pm"
    echo "crossover{$range}{$tag}_mhz = $&fc_mhz"
    echo "loop_gain{$range}{$tag} = $&t0"
    alter iprobe acmag=0
    alter iin acmag=1
  end
  alter iin dc=0

* NOISE
* Input-referred, 10 Hz to 40 MHz, dark.
  if $range = 50
    noise v(OUT) iin dec 20 10 40meg
    let noise = inoise_total*1e9
    echo "noise50_na = $&noise"
  end
end

.endc
.end
