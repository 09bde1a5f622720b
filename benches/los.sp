rx loss of signal on both ranges
.include cells/receiver.sp
.include cells/rx.sp
.include benches/rx_fixture.sp
.include benches/prbs_light.sp


.param scale=1        ; 5 on the 10 kOhm range
vrange range_drive 0 dc {rng*vdd}

* LIGHT
* After the power-up (see benches/rx_fixture.sp), PRBS7 at 2 uA p-p for
* 500 ns and at full scale for 200 ns, then dark until LOS has asserted, then
* a 10 MHz square wave whose amplitude rises from 0.9 to 1.7 uA p-p in 4 us,
* slowly against the comparator's delay, until LOS deasserts. Every current
* is five times larger on the 10 kOhm range.
vweak weak 0 pwl(0 0 20n 0 20.001n 1 520n 1 520.001n 0) td={light_delay}
vfull full 0 pwl(0 0 520n 0 520.001n 1 720n 1 720.001n 0) td={light_delay}
venvelope envelope 0 pwl(0 0 30u 0 30.001u 0.9e-6 34u 1.7e-6) td={light_delay}
vslow slow 0 pulse(0 1 {light_delay + 30u} 1n 1n 49n 100n)
bpd pd 0 i = {scale} * ((2e-6 * v(weak) + 10e-6 * v(full)) * v(light) + v(envelope) * v(slow))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxd) v(los) v(out) v(vddd_board) v(xrx.top) v(xrx.bottom) v(envelope)
tran 10n 74.1u 0 10n uic
wrdata los50.txt v(rxd) v(los) v(out) v(vddd_board) v(xrx.top) v(xrx.bottom) v(envelope)
alterparam rng = 1
alterparam scale = 5
reset
tran 10n 74.1u 0 10n uic
wrdata los10.txt v(rxd) v(los) v(out) v(vddd_board) v(xrx.top) v(xrx.bottom) v(envelope)
.endc
.end
