model block parameters
.include cells/receiver.sp
.include benches/fixture.sp

* The operating point goes straight to ngspice's transient fallback, with
* 1 TOhm from every node to ground (rshunt) so that the fallback's
* transient cannot run off to NaN; see the failure note "Operating point of
* the extracted chain". 1 pA a volt moves no figure.
.option noopiter gminsteps=0 srcsteps=0 rshunt=1e12

vdd vdd 0 dc {vdd}

* CHAIN
* Sets the DC voltages at which the blocks below are held. The chain has no
* AC drive, so the holders pass none of its signal to the blocks.
ipd pd 0 dc 0 ac 0
xrx pd out range range_on iref g_main g_main g_replica g_replica in in vref_loop vref_loop
+ vdd 0 receiver_open

* CONVEYOR CORE
* IN is held at the chain's own voltage, so the current into vhold_c is the
* core's output current and hsense_c turns it into a voltage for .noise.
ipd_c pd_c 0 dc 0 ac 0
cpd_c pd_c 0 500f
xcore_c pd_c vref_c vc_c vb_c in_c range g_main_c g_main_c g_replica_c g_replica_c vdd 0 ccii_core
xbias_c iref_c vb_c vref_c vref_loop_c vref_loop_c vdd 0 bias
iref_c iref_c 0 dc 10u
rrefsrc_c iref_c 0 10meg
ehold_c in_held_c 0 in 0 1
vhold_c in_c in_held_c dc 0 ac 0
hsense_c sense_c 0 vhold_c 1

* TIA HELD AT BOTH PORTS
xtia_t in_t in_t out_t vb_t iref_t range range_on_t vdd 0 tia
xbias_t iref_t vb_t vref_t vref_loop_t vref_loop_t vdd 0 bias
iref_t iref_t 0 dc 10u
rrefsrc_t iref_t 0 10meg
ein_t in_held_t 0 in 0 1
vin_t in_t in_held_t dc 0 ac 0
eout_t out_held_t 0 out 0 1
vout_t out_t out_held_t dc 0 ac 0

* TIA FED FROM A CURRENT
xtia_n in_n in_n out_n vb_n iref_n range range_on_n vdd 0 tia
xbias_n iref_n vb_n vref_n vref_loop_n vref_loop_n vdd 0 bias
iref_n iref_n 0 dc 10u
rrefsrc_n iref_n 0 10meg
iin_n 0 in_n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let full = vector(2)
let full[0] = 10e-6
let full[1] = 50e-6

foreach range 0 1
  alterparam rng = $range
  reset
  foreach share 0 1 2
    set state = r{$range}_s{$share}
    let current = $share * full[$range] / 2
    alter ipd dc = $&current
    alter ipd_c dc = $&current
    alter iin_n dc = $&current

    * CORE INPUT AND GAIN, TIA FROM IN
    * The diode capacitance is left off here and added back by the model,
    * because Z_in and A_i are taken with X driven from a current alone.
    alter cpd_c = 1e-18
    alter @ipd_c[acmag] = 1
    alter @vin_t[acmag] = 1
    alter @iin_n[acmag] = 1
    ac dec 40 1e5 5e9
    let x_re = real(v(pd_c))
    let x_im = imag(v(pd_c))
    let core_re = real(i(vhold_c))
    let core_im = imag(i(vhold_c))
    let in_re = real(i(vin_t))
    let in_im = imag(i(vin_t))
    let out_re = real(i(vout_t))
    let out_im = imag(i(vout_t))
    let zt_re = real(v(out_n))
    let zt_im = imag(v(out_n))
    wrdata drive_in_{$state}.txt x_re x_im core_re core_im in_re in_im out_re out_im zt_re zt_im
    alter @ipd_c[acmag] = 0
    alter @vin_t[acmag] = 0
    alter @iin_n[acmag] = 0

    * CORE AND TIA FROM OUT
    alter @vhold_c[acmag] = 1
    alter @vout_t[acmag] = 1
    ac dec 40 1e5 5e9
    let core_re = real(i(vhold_c))
    let core_im = imag(i(vhold_c))
    let in_re = real(i(vin_t))
    let in_im = imag(i(vin_t))
    let out_re = real(i(vout_t))
    let out_im = imag(i(vout_t))
    wrdata drive_out_{$state}.txt core_re core_im in_re in_im out_re out_im
    alter @vhold_c[acmag] = 0
    alter @vout_t[acmag] = 0
    alter cpd_c = 500f

    * NOISE IN THE DARK
    * The chain noise at IN would reach the core through ehold_c, so the core
    * is held from a fixed source at the same voltage instead. The sweep runs
    * past 40 MHz to 1.6 GHz, the Nyquist frequency of the eye records.
    if $share = 0
      op
      let in_dc = v(in)
      alter vhold_c dc = $&in_dc
      alter ehold_c gain = 0
      noise v(sense_c) ipd_c dec 20 10 1.6e9
      setplot previous
      let density = onoise_spectrum
      wrdata noise_core_r{$range}.txt density
      alter ehold_c gain = 1
      alter vhold_c dc = 0
      noise v(out_n) iin_n dec 20 10 1.6e9
      setplot previous
      let density = inoise_spectrum
      wrdata noise_tia_r{$range}.txt density
    end
  end
end
.endc
.end
