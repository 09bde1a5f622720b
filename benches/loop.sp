receiver loop gains
.include cells/receiver.sp
.include benches/fixture.sp

* The 32 operating points cost nearly all of this bench's time. Each goes
* straight to ngspice's transient fallback: on the extracted chain Newton,
* gmin and source stepping spend minutes before it (see the failure note
* "Operating point of the extracted chain"). At reltol=1e-3 each takes half
* the iterations. A loop gain is a slope at the operating point, so 0.1 % of
* a node voltage leaves it unchanged: every printed figure agreed to its
* last digit with reltol=1e-4, at tt and in an ss_cold and an ff_cold
* mismatch sample.
.option noopiter gminsteps=0 srcsteps=0 reltol=1e-3

vdd vdd 0 dc {vdd}
ipd pd 0 dc 0
xrx pd out range range_on iref d_main s_main d_replica s_replica d_tia s_tia d_vref s_vref
+ vdd 0 receiver_open

* TIAN PROBES
* Each break gets 0 V in series (sense minus drive) and a current injected
* into its sense side; all rest at zero but the one being measured.
vp_main s_main d_main dc 0 ac 0
ip_main 0 s_main dc 0 ac 0
vp_replica s_replica d_replica dc 0 ac 0
ip_replica 0 s_replica dc 0 ac 0
vp_tia s_tia d_tia dc 0 ac 0
ip_tia 0 s_tia dc 0 ac 0
vp_vref s_vref d_vref dc 0 ac 0
ip_vref 0 s_vref dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 0 1
  alterparam rng = $range
  reset
  if $range = 0
    set name = r50
    let full = 10e-6
  else
    set name = r10
    let full = 50e-6
  end
  foreach share 0 1
    if $share = 0
      set light = dark
      alter ipd dc = 0
    else
      set light = full
      alter ipd dc = $&full
    end
    foreach probe main replica tia vref
      alter vp_$probe acmag = 1
      ac dec 20 1e3 1e10
      let sense_re = real(v(s_$probe))
      let sense_im = imag(v(s_$probe))
      let drive_re = real(v(d_$probe))
      let drive_im = imag(v(d_$probe))
      wrdata loop_{$name}_{$light}_{$probe}_v.txt sense_re sense_im drive_re drive_im
      alter vp_$probe acmag = 0
      alter ip_$probe acmag = 1
      ac dec 20 1e3 1e10
      let probe_re = real(i(vp_$probe))
      let probe_im = imag(i(vp_$probe))
      wrdata loop_{$name}_{$light}_{$probe}_i.txt probe_re probe_im
      alter ip_$probe acmag = 0
    end
  end
end
.endc
.end
