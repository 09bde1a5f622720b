receiver prbs7 at 100 Mb/s
.include cells/receiver.sp
.include benches/fixture.sp
.include benches/prbs_light.sp

* straight to ngspice's transient fallback; why: [spice] in signoff/receiver.toml
.option noopiter gminsteps=0 srcsteps=0

vdd vdd 0 dc {vdd}
* light of 0 to full scale: 10 uA on the 50 kOhm range, 50 uA on the 10 kOhm range
gpd pd 0 light 0 10e-6
xrx pd out range iref vdd 0 receiver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1.5u 0 0.1n
wrdata prbs50.txt v(out) v(light)
alterparam rng = 1
reset
alter gpd gain = 50e-6
tran 0.1n 1.5u 0 0.1n
wrdata prbs10.txt v(out) v(light)
.endc
.end
