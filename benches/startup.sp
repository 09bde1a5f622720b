receiver start-up
.include cells/receiver.sp

* SUPPLY AND BENCH PARTS
* One receiver gets IREF with the supply ramp, the other 10 us after the ramp
* ends, when every node has been sitting without a reference.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven_ramp en_ramp 0 dc 1
ven_late en_late 0 dc 1 pwl(0 0 20u 0 20.1u 1)
vrange range_drive 0 dc 0
rrange range_drive range 1k

* The reference source cannot pull its pin below ground, so its current and
* its 10 MOhm both fade out as the pin nears 0 V, and both follow the enable.
biref_ramp iref_ramp 0 i = v(en_ramp) * (10e-6 * tanh(max(v(iref_ramp), 0) / 0.1) + max(v(iref_ramp), 0) / 10e6)
biref_late iref_late 0 i = v(en_late) * (10e-6 * tanh(max(v(iref_late), 0) / 0.1) + max(v(iref_late), 0) / 10e6)

cpd_ramp pd_ramp 0 500f
cload_ramp out_ramp 0 500f
xramp pd_ramp out_ramp range iref_ramp vdd 0 receiver
cpd_late pd_late 0 500f
cload_late out_late 0 500f
xlate pd_late out_late range iref_late vdd 0 receiver

* The final values come from a third receiver on a plain DC supply. The
* operating point of the ramped pair cannot give them, because where it does
* not converge ngspice falls back to a transient from the sources' values at
* time zero, when VDD and the late IREF are still off.
vdd_final vdd_final 0 dc {vdd}
biref_final iref_final 0 i = 10e-6 * tanh(max(v(iref_final), 0) / 0.1) + max(v(iref_final), 0) / 10e6
cpd_final pd_final 0 500f
cload_final out_final 0 500f
xfinal pd_final out_final range iref_final vdd_final 0 receiver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref = v(xfinal.xopen.vref)
let vb = v(xfinal.xopen.vb)
let out = v(out_final)
let x_main = v(pd_final)
let x_replica = v(xfinal.xopen.xcore.xr)
let t_start = 10e-6
foreach run ramp late
  wrdata startup_{$run}_final.txt vref vb out x_main x_replica t_start
end
tran 10n 60u uic
foreach run ramp late
  let vref = v(x{$run}.xopen.vref)
  let vb = v(x{$run}.xopen.vb)
  let out = v(out_{$run})
  let x_main = v(pd_{$run})
  let x_replica = v(x{$run}.xopen.xcore.xr)
  wrdata startup_{$run}.txt vref vb out x_main x_replica
end
meas tran g_main_at_iref find v(xlate.g_main) at=19.9u
meas tran x_main_at_iref find v(pd_late) at=19.9u
.endc
.end
