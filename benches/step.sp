receiver step response
.include cells/receiver.sp
.include benches/fixture.sp

* straight to ngspice's transient fallback; why: [spice] in signoff/receiver.toml
.option noopiter gminsteps=0 srcsteps=0

vdd vdd 0 dc {vdd}

* LIGHT
* A 10 MHz square wave of 0 to 10 uA with 1 ns edges for the overshoot, and
* one long pulse for the tail that the bias nodes leave after an edge.
vlight light 0 pulse(0 1 20n 1n 1n 49n 100n)
gpd pd 0 light 0 10e-6
vlong long 0 pwl(0 0 20n 0 21n 1 1020n 1 1021n 0)
gpd_long pd 0 long 0 0
xrx pd out range iref vdd 0 receiver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 0 1
  alterparam rng = $range
  reset
  if $range = 0
    set name = 50
  else
    set name = 10
  end
  alter gpd gain = 10e-6
  alter gpd_long gain = 0
  tran 0.05n 320n 0 0.05n
  wrdata step{$name}.txt v(out) v(light)
  alter gpd gain = 0
  alter gpd_long gain = 10e-6
  tran 0.1n 2.02u 0 0.1n
  wrdata tail{$name}.txt v(out) v(long)
end
.endc
.end
