* NODESETS OF RX, WRITTEN BY benches/make_nodeset.py
* from the dark state at tt 40 us after a power-up; Newton starts here in the AC benches

* PINS
.nodeset v(vdd_bond)=3.3
.nodeset v(vdd)=3.3
.nodeset v(vss_bond)=0
.nodeset v(vss)=0
.nodeset v(vddd_bond)=3.3
.nodeset v(vddd)=3.3
.nodeset v(vssd_bond)=0
.nodeset v(vssd)=0
.nodeset v(iref)=2.229
.nodeset v(pd)=0.589
.nodeset v(range)=0
.nodeset v(rxd)=0
.nodeset v(los)=3.3
.nodeset v(xrx.g_main)=1.385
.nodeset v(xrx.range_on)=0
.nodeset v(xrx.g_replica)=1.385
.nodeset v(xrx.in)=1.016
.nodeset v(out)=1.273
.nodeset v(xrx.vref_loop)=1.065
.nodeset v(xrx.acq)=0
.nodeset v(xrx.top)=1.277
.nodeset v(xrx.bottom)=1.269

* FRONT END
.nodeset v(xrx.xfront.vb)=2.292
.nodeset v(xrx.xfront.xcore.j)=0.263
.nodeset v(xrx.xfront.vc)=0.97
.nodeset v(xrx.xfront.xcore.out_r)=0.773
.nodeset v(xrx.xfront.vref)=0.6
.nodeset v(xrx.xfront.xcore.vcs)=0.266
.nodeset v(xrx.xfront.xcore.xmain_rs_mid)=0.471
.nodeset v(xrx.xfront.xcore.d_replica)=2.407
.nodeset v(xrx.xfront.xcore.xr)=0.589
.nodeset v(xrx.xfront.xcore.xreplica_rs_mid)=0.471
.nodeset v(xrx.xfront.xcore.k)=0.267
.nodeset v(xrx.xfront.xcore.xreplica_s4)=3.243
.nodeset v(xrx.xfront.xcore.d_main)=2.407
.nodeset v(xrx.xfront.xcore.xmain_s4)=3.243
.nodeset v(xrx.xfront.xtia.off_ref)=0.886
.nodeset v(xrx.xfront.xtia.off_b)=0
.nodeset v(xrx.xfront.xtia.range_high)=0
.nodeset v(xrx.xfront.xtia.leg)=1.273
.nodeset v(xrx.xfront.xtia.st_n)=2.67
.nodeset v(xrx.xfront.xtia.range_off)=3.3
.nodeset v(xrx.xfront.xtia.st_p)=3.3
.nodeset v(xrx.xfront.xbias.damp)=0
.nodeset v(xrx.xfront.xbias.nref)=0.925
.nodeset v(xrx.xfront.xbias.ls)=1.455
.nodeset v(xrx.xfront.xbias.ref)=0.607
.nodeset v(xrx.xfront.xbias.zero)=0

* ACQUIRE
.nodeset v(xrx.xacquire.nbias)=0.723
.nodeset v(xrx.xacquire.pbias)=2.211
.nodeset v(xrx.xacquire.timer)=1.327
.nodeset v(xrx.xacquire.expired_n)=3.277
.nodeset v(xrx.xacquire.tst_n)=0
.nodeset v(xrx.xacquire.running)=0
.nodeset v(xrx.xacquire.tst_p)=0.952
.nodeset v(xrx.xacquire.expired)=3.3
.nodeset v(xrx.xacquire.slow_p)=3.3
.nodeset v(xrx.xacquire.slow)=3.3
.nodeset v(xrx.xacquire.slow_n)=0
.nodeset v(xrx.xacquire.late)=0
.nodeset v(xrx.xacquire.late_b)=3.3
.nodeset v(xrx.xacquire.range_b)=3.3
.nodeset v(xrx.xacquire.steady)=3.3
.nodeset v(xrx.xacquire.eq_n1)=0
.nodeset v(xrx.xacquire.eq_n3)=2.68
.nodeset v(xrx.xacquire.eq_p1)=3.351
.nodeset v(xrx.xacquire.eq_p3)=3.3
.nodeset v(xrx.xacquire.acq_n)=0

* DETECTOR
.nodeset v(xrx.xdetector.top_tail)=2.08
.nodeset v(xrx.xdetector.top_mirror)=0.927
.nodeset v(xrx.xdetector.top_excess)=0.407
.nodeset v(xrx.xdetector.top_pull)=2.844
.nodeset v(xrx.xdetector.bot_tail)=2.076
.nodeset v(xrx.xdetector.bot_excess)=0.418
.nodeset v(xrx.xdetector.bot_mirror)=0.927

* SLICER
.nodeset v(xrx.xslicer.mid)=1.273
.nodeset v(xrx.xslicer.bias_n)=0.925
.nodeset v(xrx.xslicer.s1_tail)=2.079
.nodeset v(xrx.xslicer.s1_p)=1.067
.nodeset v(xrx.xslicer.s1_n)=1.12
.nodeset v(xrx.xslicer.s1_cm)=0.908
.nodeset v(xrx.xslicer.los_b)=0
.nodeset v(xrx.xslicer.dark_src)=1.447
.nodeset v(xrx.xslicer.dark_pull)=0.923
.nodeset v(xrx.xslicer.s2_tail)=0.351
.nodeset v(xrx.xslicer.s2_n)=3.077
.nodeset v(xrx.xslicer.s2_p)=2.813
.nodeset v(xrx.xslicer.s3_tail)=1.913
.nodeset v(xrx.xslicer.s3_n)=3.29
.nodeset v(xrx.xslicer.s3_p)=2.55
.nodeset v(xrx.xslicer.s4_tail)=2.093
.nodeset v(xrx.xslicer.s4_n)=3.3
.nodeset v(xrx.xslicer.s4_p)=2.537
.nodeset v(xrx.xslicer.s5_tail)=2.101
.nodeset v(xrx.xslicer.s5_n)=3.3
.nodeset v(xrx.xslicer.s5_p)=2.537
.nodeset v(xrx.xslicer.se_tail)=2.092
.nodeset v(xrx.xslicer.se_load_a)=2.285
.nodeset v(xrx.xslicer.se_load_b)=3.104
.nodeset v(xrx.xslicer.dark)=3.3
.nodeset v(xrx.xslicer.se_turn)=0.263
.nodeset v(xrx.xslicer.nor_s)=3.047
.nodeset v(xrx.xslicer.light)=0
.nodeset v(xrx.xslicer.light_n)=3.3

* LOS
.nodeset v(xrx.xlos.nref)=0.92
.nodeset v(xrx.xlos.pref)=2.403
.nodeset v(xrx.xlos.tail)=2.209
.nodeset v(xrx.xlos.s1)=2.187
.nodeset v(xrx.xlos.gate_high)=0
.nodeset v(xrx.xlos.t1)=2.178
.nodeset v(xrx.xlos.gate_low)=3.3
.nodeset v(xrx.xlos.s2)=2.13
.nodeset v(xrx.xlos.dtop)=0.889
.nodeset v(xrx.xlos.sig)=0.114
.nodeset v(xrx.xlos.nosig)=3.3
.nodeset v(xrx.xlos.hold_b)=0
.nodeset v(xrx.xlos.hold_n)=0
.nodeset v(xrx.xlos.los_b)=3.3
.nodeset v(xrx.xlos.hold_p)=0.946
.nodeset v(xrx.xlos.hold_late)=0
.nodeset v(xrx.xlos.los_late)=3.3
.nodeset v(xrx.xlos.gh_p)=3.3
.nodeset v(xrx.xlos.gl_p)=3.3
