receiver zero-light output and operating margins
.include cells/receiver.sp
.include benches/fixture.sp

* straight to ngspice's transient fallback; why: [spice] in signoff/receiver.toml
.option noopiter gminsteps=0 srcsteps=0

vdd vdd 0 dc {vdd}
ipd pd 0 dc 0
xrx pd out range iref vdd 0 receiver

* THRESHOLD REFERENCES
* Devices are renumbered by the netlister, so V_T comes from these diodes at
* 0.1 uA per square instead of an @ probe. The NMOS with its source at 0.6 V
* carries the body effect of M1 and the follower, the one at 0.3 V that of the
* cascodes.
vsource06 source06 0 0.6
vsource03 source03 0 0.3
ivtn vdd vtn 1u
xvtn vtn vtn 0 0 sg13_hv_nmos w=10u l=1u
ivtnb vdd vtnb 1u
xvtnb vtnb vtnb source06 0 sg13_hv_nmos w=10u l=1u
ivtnc vdd vtnc 1u
xvtnc vtnc vtnc source03 0 sg13_hv_nmos w=10u l=1u
ivtp vtp 0 1u
xvtp vtp vtp vdd vdd sg13_hv_pmos w=10u l=1u

.control
set num_threads=1
let dark = vector(2)
let full = vector(2)
let full[0] = 10e-6
let full[1] = 50e-6
let margin = 0 * vector(8) + 10

foreach range 0 1
  alterparam rng = $range
  reset
  foreach share 0 1
    let current = $share * full[$range]
    alter ipd dc = $&current
    op
    if $share = 0
      let dark[$range] = v(out)
    end
    let vtn = v(vtn)
    let vtnb = v(vtnb) - 0.6
    let vtnc = v(vtnc) - 0.3
    let vtp = v(vdd) - v(vtp)
    let d = v(xrx.xopen.xcore.d_main)
    let vc = v(xrx.xopen.vc)
    let state = vector(8)
    let state[0] = d - v(xrx.g_main) + vtnb
    let state[1] = d - v(xrx.g_main) + vtp
    let state[2] = d - v(xrx.in) + vtp
    let state[3] = v(xrx.xopen.xcore.out_r) - vc + vtnc
    let state[4] = v(xrx.xopen.xcore.k) - v(xrx.xopen.xcore.out_r) + vtn
    let state[5] = v(xrx.in) - vc + vtnc
    let state[6] = v(out) - v(xrx.in) + vtn
    let state[7] = v(xrx.vref_loop) - v(xrx.xopen.xbias.ls) + vtnb
    echo "range $range share $share: vout = $&v(out) vin = $&v(xrx.in) vc = $&vc j = $&v(xrx.xopen.xcore.j) k = $&v(xrx.xopen.xcore.k)"
    echo "  margins m1 m4 m5 m6c m7 m7c m_tia follower = $&state"
    let index = 0
    while index < 8
      if state[index] < margin[index]
        let margin[index] = state[index]
      end
      let index = index + 1
    end
  end
end

let vout50_mv = dark[0] * 1e3
let vout10_mv = dark[1] * 1e3
let dvout0_mv = (dark[0] - dark[1]) * 1e3
let margin_m1_mv = margin[0] * 1e3
let margin_m4_mv = margin[1] * 1e3
let margin_m5_mv = margin[2] * 1e3
let margin_m6c_mv = margin[3] * 1e3
let margin_m7_mv = margin[4] * 1e3
let margin_m7c_mv = margin[5] * 1e3
let margin_tia_mv = margin[6] * 1e3
let margin_follower_mv = margin[7] * 1e3
echo "vout50_mv = $&vout50_mv"
echo "vout10_mv = $&vout10_mv"
echo "dvout0_mv = $&dvout0_mv"
echo "margin_m1_mv = $&margin_m1_mv"
echo "margin_m4_mv = $&margin_m4_mv"
echo "margin_m5_mv = $&margin_m5_mv"
echo "margin_m6c_mv = $&margin_m6c_mv"
echo "margin_m7_mv = $&margin_m7_mv"
echo "margin_m7c_mv = $&margin_m7c_mv"
echo "margin_tia_mv = $&margin_tia_mv"
echo "margin_follower_mv = $&margin_follower_mv"
.endc
.end
