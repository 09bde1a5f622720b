receiver input-referred noise
.include cells/receiver.sp
.include benches/fixture.sp

* straight to ngspice's transient fallback; why: [spice] in signoff/receiver.toml
.option noopiter gminsteps=0 srcsteps=0

vdd vdd 0 dc {vdd}
ipd pd 0 dc 0 ac 1
xrx pd out range iref vdd 0 receiver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 0 1
  alterparam rng = $range
  reset
  noise v(out) ipd dec 20 10 40e6
  let total_na = inoise_total * 1e9
  if $range = 0
    echo "noise50_na = $&total_na"
  else
    echo "noise10_na = $&total_na"
  end
end
wrdata noise50.txt noise1.inoise_spectrum
wrdata noise10.txt noise3.inoise_spectrum
.endc
.end
