Small-signal model of the receiver
==================================

The model in ``model/`` treats the chain as two blocks. The conveyor core is
a current two-port from the photodiode at X to the TIA input at IN, and the
TIA is a pi network between IN and OUT with the 500 fF load. Every parameter
is fitted from block benches run at the same corner, so the model moves with
the corner exactly as the transistors do. ``model/bench.py`` runs those
benches, fits the blocks, and compares the model's 50 kOhm bandwidth with the
chain's own AC bench.

Equations
---------

The photodiode's 500 fF (C_PD) meets the conveyor's input impedance, and
only the current that enters X reaches the conveyor's gain:

- Z_in = [R_in + (s L_in || R_L)] || 1/(s C_x)
- A_i = A_0 / (1 + s/(Q_c w_c) + s^2/w_c^2)
- H_c = A_i / (1 + s C_PD Z_in)

L_in is the inductive part that the conveyor's local loop gives X. It falls
away above R_L/L_in, where that loop runs out of gain. The two poles of A_i
are those of nodes D and G together. We fit them as one pair because they
lie close to each other.

The TIA is gm, the input branch G_in + s C_in, the output branch
G_out + s C_out and the feedback Y_F = (1/RF) theta/sinh(theta) + s CF. RF is
drawn as a row of segments, so its own capacitance C_RF is spread along it,
and we take it as a uniform RC line with theta = sqrt(s RF C_RF). The line
also puts (1/RF) theta tanh(theta/2) on each end, which is added to the input
and output branches. With C_RF = 0 both reduce to the lumped resistor. On the
10 kOhm range the leg adds 1/(R_TG + R_leg || 1/(s C_leg)). The core's own
output admittance Y_c = G_c + s C_c sits beside C_in. Nodal analysis at IN
and OUT gives

- Delta = (Y_c + Y_in + Y_F)(Y_out + Y_F + s C_L) + Y_F (gm - Y_F)
- Z_T = -H_c (gm - Y_F) / Delta

Input-referred noise is the core's noise current at IN and the TIA's
input-referred noise current, added in power and divided by |H_c|^2. It is
integrated from 10 Hz to 40 MHz.

Block benches
-------------

``benches/model/blocks.sp`` holds copies of the core and the TIA beside the
whole chain. The chain has no AC drive and only sets the DC voltages. Ideal
voltage-controlled sources copy its IN and OUT onto the copies, so every
block sits at the chain's operating point at dark, half and full scale on
both ranges.

==============================  ===================================  ===================
Measurement                     Setup                                Gives
==============================  ===================================  ===================
core, AC current into X         no C_PD, IN held                     Z_in, A_i
core, AC voltage at IN          X open, PD current source only       Y_c
TIA, AC voltage at IN, OUT      the other port held                  y11 to y22
core noise                      C_PD on X, IN held from a fixed      noise current at IN
                                source at the chain's IN voltage
TIA noise                       IN fed from a current source         input noise current
==============================  ===================================  ===================

RF, C_RF and CF are read from y12 of the 50 kOhm range. For each RF C_RF
on a grid the fit is linear in 1/RF and CF, weighted by 1/|y12|, and a finer
grid about the best refines it. The leg is what y12 of the 10 kOhm range adds
to that of the 50 kOhm range at the same photocurrent, point by point, so it
carries the kit's corner values and the Cgd of M_TIA. R_TG is 1 to 2% of the
leg and shows only far above the leg's pole, where the leg's own spread
capacitance adds phase. Where the first-order fit reads that phase as a
negative R_TG, the TG is taken as a short and the leg fitted as one pole, so
its DC value stays whole. Every fit uses the band from 1 MHz to 500 MHz. Z_in and A_i are
linear least-squares fits after Levy, with C_x searched on a 1 fF grid.

The model's bandwidth is the lowest of dark, half and full scale, as the
chain's is. Overshoot is the steady-state response to a 10 MHz square wave
with 1 ns edges, measured by the same routine as the step bench.

Results
-------

The model bench of the receiver's sign-off run (``signoff run
signoff/receiver.toml`` in ``.ci/run`` on a clean clone of commit b2bf2e9,
the run that the README's table names), with all three blocks extracted:

==========  ======  ======  ======  ======  =========  =========  ======  ======
Corner      bw50 (MHz)      bw10 (MHz)      overshoot (%)         noise50 (nA)
----------  --------------  --------------  --------------------  --------------
\           model   chain   model   chain   50 kOhm    10 kOhm    model   chain
==========  ======  ======  ======  ======  =========  =========  ======  ======
tt          93.08   94.37   207.71  202.94  7.05       11.52      26.98   27.17
ss_hot      74.54   76.10   167.66  162.44  6.22       10.42      28.69   28.85
ss_hot_bcs  88.65   88.45   194.56  188.16  9.61       13.62      29.14   29.21
ss_cold     88.93   90.29   200.07  194.92  4.60       9.11       24.60   24.79
ff_cold     111.54  112.23  247.61  242.32  7.71       12.39      25.38   25.51
==========  ======  ======  ======  ======  =========  =========  ======  ======

The bandwidth error on the 50 kOhm range is 1.4% at tt, 2.1% at ss_hot,
0.2% at ss_hot_bcs, 1.5% at ss_cold and 0.6% at ff_cold.
The chain's overshoot comes from the step bench and is not read here, so
the overshoot columns are the model's alone. With the three blocks
extracted the model bench takes 2 to 4 minutes a corner (its two decks on
one core each), its block deck's operating points going straight to
ngspice's transient fallback (see "Operating point of the extracted
chain").

Slicer threshold and duty cycle
-------------------------------

``model/slicer.py`` turns an error of the slicer's threshold into
duty-cycle distortion through OUT's slope where it crosses the threshold.
A first-order edge of p-p amplitude A through a bandwidth f crosses its
middle at A pi f. A threshold that sits e above the centre of the eye is
crossed early on OUT's falling edge and late on its rising edge, each by
e over the slope, so a one's pulse widens by twice that. The sigma of the
threshold is half of each detector's sigma, in power, with the slicer's
own.

The figures at tt, from ``signoff sim signoff/receiver.toml rx_ac`` (three
front-end blocks extracted, data path schematic) and ``threshold`` (the data
path's blocks) on the data path's last change:

==========================================  ==========  =========================
Quantity                                    Value       Source
==========================================  ==========  =========================
rx's 50 kOhm bandwidth                      88.3 MHz    rx_ac bench
slope at 2 uA p-p (100 mV), rx's bandwidth  27.8 mV/ns  model
slope with the threshold bench's 70 MHz     22.0 mV/ns  model
threshold error, no mismatch                +3.05 mV    threshold bench
duty-cycle distortion from that error       0.28 ns     model, at 22.0 mV/ns
duty-cycle distortion, measured             0.05 ns     threshold bench
==========================================  ==========  =========================

The model's 0.28 ns is the error's share alone. The bench reads less,
because the slicer's delays for RXD's rising and falling edges also differ
at the data's overdrive, and here that difference cancels most of the
widening. The model leaves the slicer's delays out, so its figure is the
share that a threshold error adds, not a bound on the bench's reading. At the budget's 5 mV and rx's slowest corner (71.6 MHz at
ss_hot, 22.5 mV/ns) it gives 0.44 ns against the 1 ns row.

Limits of the model
-------------------

- The TIA's input-referred noise is taken with IN open. The core's output
  capacitance (about 55 fF) would add the TIA's voltage noise times s C_c,
  which the model leaves out.
- The lumped TIA reads the 10 kOhm bandwidth about 5% high, because the
  output branch loses capacitance above 100 MHz (M8's Cgd behind VB) and
  one G + s C over the band cannot follow it.
- The PRBS15 eye records ("PRBS15 eye records") hold the dark state over the
  whole swing from dark to full scale.
