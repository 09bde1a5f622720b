Operating point of rx with its package
======================================

No operating point of the whole rx with the package (1 nH and 0.2 Ohm on
every supply pin) could be found by ngspice at tt:

- Newton with 3000 and with 20000 iterations, then gmin and source
  stepping, failed after about 4 minutes (a singular matrix was reported at
  an internal node of the los block's rppd chain on the way).
- The transient fallback with ngspice's own setting (100 ns steps for
  10 us), with 50 ns steps for 40 us, and with a 10 us supply ramp, ended
  in "timestep too small" at the package's inner nodes or at IREF, also
  with 50 Ohm across each inductor.
- Without the package the fallback in 50 ns steps over 40 us converged
  with one version of the detector and failed with the next, and where it
  converged the holds of a detector without a DC path sat hundreds of
  millivolts from OUT, so that the result was not a DC state at all.

Fix: the transient benches of rx start from a power-up. Both supplies ramp
from 0 in 10 us with IREF present, ACQ ends near 20 us, and the light starts
at 40 us, which costs about 10 to 18 s of a run. The power-up is what the
circuit is built to survive, and the acquire bench checks it at every
corner. The two AC benches need an operating point. Theirs is Newton's
alone, started from nodesets of the dark state that a power-up reaches at
tt (``benches/rx_nodeset.sp``, written by ``benches/make_nodeset.py``),
with node damping and a 1 TOhm shunt on every node; without the shunt
Newton cycled on the slicer's idle diode nodes in an ss_cold sample. It
converges in 0.3 to 2 s at the five corners, where the transient fallback
took minutes or failed. Note that the first argument of ngspice's
``optran`` command runs Newton first when it is 1, so ``optran 1 0 0 0 1u
0`` is Newton with no fallback, and a failed operating point fails the
bench.

The acquire block lost a circuit that cleared its power-up timer on a fast
supply step: it served only the fallback, and it would have skipped the
power-up hold on a real supply that rises within a microsecond. The
threshold bench, which drives the data path's blocks alone, starts from a
power-up as well, on the board's supplies without the package: with only
the data path's 15 pF of decoupling on them, the package's inductors
stopped ngspice at ss_cold and ff_cold.
