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
G_out + s C_out and the feedback Y_F = 1/RF + s CF. On the 10 kOhm range the
leg adds 1/(R_TG + R_leg || 1/(s C_leg)). The core's own output admittance
Y_c = G_c + s C_c sits beside C_in. Nodal analysis at IN and OUT gives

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

RF, CF and the leg are read from y12 of the 50 and 10 kOhm ranges at the
same photocurrent, so they carry the kit's corner values, the Cgd of M_TIA
and the resistors' spread capacitance. Every fit uses the band from 1 MHz to
500 MHz. Z_in and A_i are linear least-squares fits after Levy, with C_x
searched on a 1 fF grid.

The model's bandwidth is the lowest of dark, half and full scale, as the
chain's is. Overshoot is the steady-state response to a 10 MHz square wave
with 1 ns edges, measured by the same routine as the step bench.

Results
-------

``signoff sim signoff/receiver.toml model --corner CORNER --samples 0``,
with ccii_core extracted:

==========  ======  ======  ======  ======  =========  =========  ======  ======
Corner      bw50 (MHz)      bw10 (MHz)      overshoot (%)         noise50 (nA)
----------  --------------  --------------  --------------------  --------------
\           model   chain   model   chain   50 kOhm    10 kOhm    model   chain
==========  ======  ======  ======  ======  =========  =========  ======  ======
tt          87.29   88.98   220.30  210.24  4.59       8.94       27.18   27.55
ss_hot      70.67   72.87   177.80  169.94  4.28       8.68       28.94   29.28
ff_cold     103.50  104.35  261.40  248.87  4.71       9.27       25.53   25.82
==========  ======  ======  ======  ======  =========  =========  ======  ======

The bandwidth error on the 50 kOhm range is 1.9% at tt, 3.0% at ss_hot and
0.8% at ff_cold. ss_hot_bcs and ss_cold have not been run through the model
bench yet. The chain's overshoot comes from the step bench and is not read
here, so the overshoot columns are the model's alone.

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
