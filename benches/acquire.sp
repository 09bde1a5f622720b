rx power-up in the dark and range changes under light
.include cells/receiver.sp
.include cells/rx.sp
.include benches/rx_fixture.sp

.include benches/prbs_long.sp

* RANGE goes to 10 kOhm at range_up and back at range_down, after the
* power-up (see benches/rx_fixture.sp)
.param range_up=1u range_down=3.5u
vrange range_drive 0 pwl(0 0 {range_up} 0 {range_up + 1n} {vdd} {range_down} {vdd} {range_down + 1n} 0) td={light_delay}
gpd pd 0 light 0 10e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxd) v(los) v(vddd_board) v(xrx.acq)

* a power-up in the dark, then PRBS7 at 10 uA p-p through both RANGE changes
tran 10n 46u 0 10n uic
wrdata acquire_range.txt v(rxd) v(los) v(vddd_board) v(xrx.acq)
.endc
.end
