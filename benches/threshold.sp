data path threshold, duty cycle and los levels at 2 ua on 50 kohm
.include benches/prbs_light.sp

* The 30 mismatch samples at five corners run on the data path's own blocks,
* because on the whole rx, whose runs start from a power-up, they took about
* 220 s each. OUT comes from the TIA's shape instead: its dark level, 50 mV
* per uA of light through a 70 MHz pole and 300 Ohm, the TIA's output
* impedance near 100 MHz.
* It starts from a power-up like the benches of rx, since Newton's operating
* point of the blocks alone failed at ss_cold. The supplies are the board's
* without the package: with only the data path's own 15 pF on them, the
* package's inductors stopped ngspice at ss_cold and ff_cold.
.param light_delay=40u
vdd_board vdd 0 pwl(0 0 10u {vdd})
vddd_board vddd_board 0 pwl(0 0 10u {vdd})
vddd_link vddd_board vddd 0
vvss vss 0 0
vvssd vssd 0 0
.param out_dark=1.30

* a 1 TOhm shunt on every node for the slicer's idle diode nodes, on which
* Newton cycled in two of 30 samples at tt
.option rshunt=1e12


* LIGHT
* PRBS7 at 2 uA p-p for 60 bits, then a triangle from 0.8 to 1.2 uA and back
* in 400 ns, along which RXD switches at the slicer's own threshold. Its
* slope, 0.1 mV/ns at OUT, keeps the slicer's unequal delays for a small
* overdrive (2 ns falling, 8 ns rising) out of the reading. Dark until
* LOS has asserted, then a 10 MHz square wave whose amplitude rises from 0.9
* to 1.7 uA p-p in 4 us until LOS deasserts, slowly against the comparator's
* delay of about 0.1 us.
vburst burst 0 pwl(0 1 620n 1 621n 0) td={light_delay}
vtriangle triangle 0 pwl(0 0 640n 0 641n 0.4 840n 0.6 1040n 0.4 1041n 0) td={light_delay}
venvelope envelope 0 pwl(0 0 12u 0 12.001u 0.9e-6 16u 1.7e-6) td={light_delay}
vsquare square 0 pulse(0 1 {light_delay + 12u} 1n 1n 49n 100n)
blight photo 0 v = 2e-6 * (v(light) * v(burst) + v(triangle)) + v(envelope) * v(square)
rpole photo pole 1k
cpole pole 0 2.27p                         ; 70 MHz
bout out_source 0 v = {out_dark} - 50e3 * v(pole)
rout out_source out 300

* IREF AND RANGE
xiref iref iref vdd vdd sg13_hv_pmos w=8u l=2u ng=2     ; the bias block's diode
iref iref 0 dc 10u
rrefsrc iref 0 10meg
vrange_on range_on vss dc 0

* DATA PATH
xacquire range_on iref acq vdd vss acquire
xdetector out top bottom acq iref vdd vss detector
xslicer out top bottom los rxd iref vdd vss vddd vssd slicer
xlos top bottom acq iref los vdd vss vddd vssd los
crxd rxd 0 1p
clos los 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(rxd) v(los) v(vddd_board) v(top) v(bottom) v(envelope)
tran 10n 56.1u 0 10n uic
wrdata threshold.txt v(out) v(rxd) v(los) v(vddd_board) v(top) v(bottom) v(envelope)
.endc
.end
