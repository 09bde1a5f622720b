Operating point of the extracted chain
======================================

With all three blocks extracted, the receiver's whole run did not end in
two hours: the model bench at ff_cold had not finished after 30 minutes,
and the loop bench took 72 s a run at tt, 143 s at ss_cold and 280 to 500 s
at ff_cold, 150 of them for the conveyor_loop row's mismatch samples.

Cause: the operating point. From the kit's initial guess Newton took 700 to
8,000 iterations on the extracted chain (243 MOS devices, 57 rppd segments)
and diverged at the cold corners; gmin and source stepping then spent their
own thousands of iterations before ngspice's transient fallback found the
same solution. Every ``ac`` and ``noise`` recomputes the operating point,
and the loop bench runs 32 of them. Nearly all of an iteration's time is
the devices' load (1.2 ms), so the KLU solver would not have helped, and the
kit's notes keep the default solver because KLU breaks .noise.

Attempts, each on the op of three loop samples (ff_cold 3, ss_cold 5, tt 2),
run alone:

- 3000 Newton iterations, then the usual fallbacks: 149.5 s in all
- no first Newton, 10 gmin steps: 79.2 s
- no first Newton, no gmin stepping, 20 source steps: 45.0 s
- straight to the transient fallback, 20 us in steps of at most 1 us:
  28 s, about 2 s an op at every corner

The node voltages agreed to six digits in all four.

A first fix sent every operating point of the receiver's runs straight to
the transient fallback, through ``optran 0 0 0 1u 20u 0`` in ``[spice]``
init. The zero bench's 150 samples and the ac, noise, step and prbs benches
at all five corners converged, but the transfer bench's DC sweep failed at
its first point in 64 of 155 runs ("Transient op failed, timestep too
small", trouble at node pd), most of them at ss_hot_bcs and ff_cold. The
same sample (ss_hot_bcs 12) converges in 4 to 8 s when gmin stepping is
allowed, and its transient fails however the fallback is set (100 ns or
1 us steps, 10 or 20 us).

A second fix kept Newton and gmin stepping for the transfer bench and sent
the other costly decks straight to the fallback. The receiver's rows all
passed, but under the planted fault that draws CF ten times too large the
model's block deck at ff_cold ran its fallback off to NaN ("Transient op
failed, timestep too small", every node NaN after the rppd segments'
thermal nodes), so the fault's run gave no value and was not counted as
caught. The overload bench at ff_cold, still on Newton, took 374 s.

A third fix added 1 TOhm from every node to ground (``rshunt=1e12``) to
the fallback. The model's block deck then converged at all five corners,
with the CF fault (whose row it now catches at every corner) and without
(the same figures within 0.15 %), and the transfer samples that had failed
converged in 6 to 7 s with zt_ratio equal to six digits. In the next whole
run, however, the transfer sweep failed the same way at half of the
ss_hot samples, rshunt or not.

Fix: each deck carries its own option line where it leaves ``[spice]``'s
3000 Newton iterations with gmin and source stepping:

- ac, noise, step, prbs, zero: ``noopiter gminsteps=0 srcsteps=0``, straight
  to the fallback; their runs converged so at all five corners and in the
  zero bench's 150 samples
- loop: the same at reltol=1e-3, which halves each of its 32 operating
  points' Newton iterations; its 20 printed figures agree to the last digit
  with reltol=1e-4 at tt and in an ss_cold and an ff_cold sample
- the model's block deck: the same with ``rshunt=1e12``
- transfer, overload and start-up keep Newton, gmin and source stepping:
  from the fallback the transfer sweep failed at some samples, the
  overload's RANGE sweeps read an excess of 150 mV at ff_cold against
  0.003 mV, and the start-up bench's was tried at two corners only

The transfer bench goes back to ngspice's own 100 Newton iterations before
gmin stepping: at ss_cold and ff_cold samples Newton fails either way, and
with 3000 iterations those samples took 40 to 69 s against 20 to 24 s, with
zt_ratio equal to six digits.

The four configurations run at once in ``make signoff``, so that the small
blocks' runs fill the cores that the receiver's last long runs leave idle.
