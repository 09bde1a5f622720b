rx dark state for the ac benches' nodesets
.include cells/receiver.sp
.include cells/rx.sp
.include benches/rx_fixture.sp

vrange range_drive 0 dc 0

* The state after a power-up in the dark, written as .ic lines for
* benches/make_nodeset.py.
.control
set num_threads=1
tran 10n 40u 0 10n uic
wrnodev dark.ic
let last = length(v(out)) - 1
let out_dark_v = v(out)[last]
echo "out_dark_v = $&out_dark_v"
.endc
.end
