receiver overload and range change
.include cells/receiver.sp

vdd vdd 0 dc {vdd}
cpd pd 0 500f
cload out 0 500f
iref iref 0 dc 10u
rrefsrc iref 0 10meg

* EVENTS
* 100 uA on the 50 kOhm range from 100 to 300 ns, then dark; 5 uA from
* 1.5 us, with RANGE raised at 2 us and lowered at 3 us through 1 kOhm.
vlight light 0 pwl(0 0 100n 0 101n 100 300n 100 301n 0 1.5u 0 1.501u 5)
gpd pd 0 light 0 1e-6
ihalf pd 0 dc 0
vrange range_step 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
vsweep range_drive range_step dc 0
rrange range_drive range 1k
xrx pd out range iref vdd 0 receiver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 4u 0 0.2n
wrdata overload.txt v(out)

* RANGE AT MID-LEVEL
* DC sweeps of RANGE from rail to rail and back, dark and at 5 uA, in 1 mV
* steps. OUT must stay between its two end values, which it cannot if I_S and
* the feedback switch apart, even over a band of a few millivolts. The point
* where the Schmitt trigger snaps is solved again by its own op, because the
* sweep carries the previous point's state through the snap.
op
let top = v(vdd)
set top = $&top
let half = top / 2
set half = $&half
set excess = 0
foreach light 0 5u
  alter ihalf dc = $light
  foreach sign 1 -1
    let from = (1 - $sign) / 2 * $top
    let to = (1 + $sign) / 2 * $top
    let step = $sign * 0.001
    set from = $&from
    set to = $&to
    set step = $&step
    dc vsweep $from $to $step
    let out_dc = v(out)
    let on = v(xrx.range_on)
    let swept = v(range)
    let ends = vector(2)
    let ends[0] = out_dc[0]
    let ends[1] = out_dc[length(out_dc) - 1]
    let snap = 0
    let index = 1
    while index < length(on)
      if (on[index] - $half) * (on[index - 1] - $half) < 0
        let snap = index
      end
      let index = index + 1
    end
    let snap_at = swept[snap]
    let out_dc[snap] = ends[0]
    let high = vecmax(out_dc) - vecmax(ends)
    let low = vecmin(ends) - vecmin(out_dc)
    let excess = max($excess, max(high, low))
    set excess = $&excess
    let high_end = vecmax(ends)
    let low_end = vecmin(ends)
    set high_end = $&high_end
    set low_end = $&low_end
    set snap_at = $&snap_at
    alter vsweep dc = $snap_at
    op
    let snapped = v(out)
    let excess = max($excess, max(snapped - $high_end, $low_end - snapped))
    set excess = $&excess
  end
end
let range_mid_excess_mv = $excess * 1e3
echo "range_mid_excess_mv = $&range_mid_excess_mv"
.endc
.end
