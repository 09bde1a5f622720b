rx prbs7 at 100 Mb/s to rxd
.include cells/receiver.sp
.include cells/rx.sp
.include benches/rx_fixture.sp

.include benches/prbs_light.sp

vrange range_drive 0 dc {rng*vdd}
gpd pd 0 light 0 2e-6
ipd_low pd 0 dc 0

* Each run starts from a power-up (see benches/rx_fixture.sp). The step is
* left to ngspice's error control after it, which takes 0.1 ns steps on the
* data's edges.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxd) v(out) v(vddd_board)

* 2 uA on 50 kOhm, 10 uA on 10 kOhm, then full scale at a 10 dB extinction ratio
tran 10n 41.56u 0 10n uic
wrdata rxd_r50_2ua.txt v(rxd) v(out) v(vddd_board)

alterparam rng = 1
reset
alter gpd gain = 10e-6
tran 10n 41.56u 0 10n uic
wrdata rxd_r10_10ua.txt v(rxd) v(out) v(vddd_board)

alterparam rng = 0
reset
alter gpd gain = 9e-6
alter ipd_low dc = 1e-6
tran 10n 41.56u 0 10n uic
wrdata rxd_r50_full.txt v(rxd) v(out) v(vddd_board)

alterparam rng = 1
reset
alter gpd gain = 45e-6
alter ipd_low dc = 5e-6
tran 10n 41.56u 0 10n uic
wrdata rxd_r10_full.txt v(rxd) v(out) v(vddd_board)
.endc
.end
