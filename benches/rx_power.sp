rx supply power with rxd toggling
.include cells/receiver.sp
.include cells/rx.sp
.include benches/rx_fixture.sp


* full scale on the 10 kOhm range, the front end's highest current, as 1010
* after the power-up (see benches/rx_fixture.sp)
vrange range_drive 0 dc {vdd}
ipd pd 0 pulse(0 50u {light_delay + 20n} 1n 1n 9n 20n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxd) v(vddd_board) v(vdd_board) i(vdd_board) i(vddd_board)
tran 10n 40.82u 0 10n uic
wrdata rx_power.txt v(rxd) v(vddd_board) v(vdd_board) i(vdd_board) i(vddd_board)
.endc
.end
