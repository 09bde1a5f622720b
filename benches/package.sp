* PACKAGE
* Every supply pin is fed through 1 nH and 0.2 Ohm from the board. The
* 50 Ohm across each inductor damps it only above 8 GHz, far beyond RXD's
* edges. ramp (1 or 0) ramps the board supplies from 0 in 10 us.
vdd_board vdd_board 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
lvdd vdd_board vdd_bond 1n
rdamp_vdd vdd_board vdd_bond 50
rvdd vdd_bond vdd 0.2
lvss vss_bond 0 1n
rdamp_vss vss_bond 0 50
rvss vss vss_bond 0.2
vddd_board vddd_board 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
lvddd vddd_board vddd_bond 1n
rdamp_vddd vddd_board vddd_bond 50
rvddd vddd_bond vddd 0.2
lvssd vssd_bond 0 1n
rdamp_vssd vssd_bond 0 50
rvssd vssd vssd_bond 0.2

