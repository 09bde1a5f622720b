Acquire timer's slow edge
=========================

At ff_cold every transient bench of rx stopped near 18 us with "timestep
too small" at the VDD package's inner node, just as the power-up timer
expired. The timer's PMOS detector raises expired_n over microseconds, and
the plain inverters behind it sat in their linear region while it did, with
the ACQ gate and the package in the loop.

Fix: expired_n goes into a Schmitt trigger, which snaps once its threshold
is crossed. rx_power, which stopped at 18.0 us at ff_cold, then ran to its
end (9.15 mW at ff_cold, 3.6 V).

A dark offset was added to the slicer at the same time (5 uA from stage 1's
OUT side while LOS is high), on the suspicion that the limiting chain
oscillated at its balance in the dark. With the offset alone the run still
stopped at 18.0 us, so the offset did not cause or cure the stop. It stays,
because it keeps the chain saturated in the dark instead of amplifying
noise and supply ripple by 56 dB.
