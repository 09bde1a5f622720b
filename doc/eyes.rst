PRBS15 eye records
==================

The eye records drive the small-signal model of the receiver
(see "Small-signal model of the receiver") with a PRBS15 light pattern at 100 Mb/s and measure the
eye at OUT. The model is fitted at each corner from the block benches, with
``ccii_core`` extracted from its layout and the TIA and bias as schematics.
Every figure below therefore comes from the model fed from those benches,
not from a transient run of the transistors.

The records are made by

::

    make eyes

which runs ``signoff sim signoff/receiver.toml model`` at all five corners
and then ``model/eyes.py``. The corners run one after the other (``-j 1``),
because the model bench itself runs two ngspice decks at once, each with one
thread. The results are written to ``build/eyes/``, with one PNG and one JSON
file a case, the table ``eyes.rst`` and ``corners.json``, which holds the
corner figures and the pick.

Stimulus and model
------------------

- The pattern is PRBS15 (x^15 + x^14 + 1, 32767 bits, 16384 ones), taken as
  one period of a periodic record with 32 samples a bit.
- The light is a current from dark to full scale (10 uA on the 50 kOhm
  range, 50 uA on the 10 kOhm range), and from dark to 2 uA on the 50 kOhm
  range near the sensitivity limit.
- Edges are linear over 1 ns (0 to 100 %), centred on the bit boundaries.
  The light's spectrum is taken from the Fourier series of the continuous
  waveform, so the edges do not depend on the sample grid.
- OUT is the inverse FFT of the light's spectrum times Z_T(s) from
  ``model/chain.py``.

We use the dark state of each range (``r50_s0``, ``r10_s0``) for the whole
swing. It has the lowest bandwidth of dark, half and full scale at every
corner (87.3, 91.5 and 92.7 MHz at tt on the 50 kOhm range), and the model
bench takes its noise in the dark. The full-scale state would give a
slightly faster eye. At ss_hot_bcs the half-scale state overshoots a little
more than the dark one (6.69 % against 6.55 %).

Noise
-----

The input-referred density is ``chain.input_noise_density`` of the dark
conveyor and the range's two noise files. A white Gaussian record is drawn
from ``numpy.random.default_rng(15)`` and transformed. Each FFT bin is then
scaled so that it carries the power of its own band, with the power density
linear between the points of the noise files as in ``chain.noise_rms``. The
shaped noise passes through Z_T together with the light.

- The first bin (3.05 kHz) also carries the band from 10 Hz up, because a
  record of 328 us cannot hold anything slower. The 1/f noise therefore shows
  as a slow wander instead of being dropped.
- The model bench's noise sweeps run from 10 Hz to 1.6 GHz, the record's
  Nyquist frequency, so every bin of the record takes its density from the
  noise files and none is extrapolated.
- The record's rms over 10 Hz to 40 MHz is within 0.3 % of the model's on
  the 50 kOhm range (27.25 against 27.18 nA at tt) and within 1.3 % on the
  10 kOhm range (54.91 against 54.20 nA at tt).

Measurements
------------

============  =================================================================
Figure        Definition
============  =================================================================
phase         of the 128 sampling phases in the four bits after an input edge,
              the one with the highest Q
opening       lowest one less highest zero at that phase, over the whole noisy
              record, as a fraction of the swing abs(Z_T(0)) times the light
Q             (mu1 - mu0) / (sigma1 + sigma0) at that phase
BER           0.5 erfc(Q / sqrt 2), shown as < 1e-300 below that
jitter        every crossing of half the swing, linear between samples, folded
              onto one bit about the crossings' circular mean, peak to peak
              and rms
============  =================================================================

Sigma includes the spread of the levels left by the ringing, so Q counts
the ringing as if it were noise and the BER is an upper estimate. The phase
is taken from Q rather than from the widest inner eye, because the inner eye
is widest late in the bit, where the overshoot of the previous edge still
spreads the levels. The JSON files also give the noise-free opening, the
delay from the input's mid crossing, the horizontal opening (one bit less
the peak-to-peak jitter) and the output noise.

Results
-------

The worst corners are picked from the model's own 50 kOhm figures. The
lowest bandwidth is at ss_hot (70.7 MHz) and the largest overshoot at
ss_hot_bcs (6.69 %, the only corner with peaking, 0.054 dB), so both are run
beside tt.

==========  =======  ==============  ===========  ============  ===============  ===============  =====  =========
Corner      Range    Light (uA p-p)  Opening (%)  Opening (mV)  Jitter p-p (ps)  Jitter rms (ps)  Q      BER
==========  =======  ==============  ===========  ============  ===============  ===============  =====  =========
tt          50 kOhm  10              95.1         444.9         181              21.2             87.5   < 1e-300
tt          10 kOhm  50              98.1         453.6         37               5.0              192.2  < 1e-300
tt          50 kOhm  2               81.0         75.8          905              101.5            21.0   1.88e-98
ss_hot      50 kOhm  10              96.7         501.9         268              45.9             105.3  < 1e-300
ss_hot      10 kOhm  50              97.8         498.6         47               5.7              190.5  < 1e-300
ss_hot      50 kOhm  2               82.6         85.8          1045             124.9            22.1   2.75e-108
ss_hot_bcs  50 kOhm  10              95.8         404.4         240              32.9             72.5   < 1e-300
ss_hot_bcs  10 kOhm  50              97.9         402.0         47               5.9              174.1  < 1e-300
ss_hot_bcs  50 kOhm  2               80.5         67.9          1044             119.3            19.4   5.69e-84
==========  =======  ==============  ===========  ============  ===============  ===============  =====  =========

At full scale the eyes are set by the settling after each edge and not by
noise. The output noise is 2.2 to 2.4 mV rms on the 50 kOhm range and 1.2
to 1.3 mV on the 10 kOhm range, against swings of 410 to 520 mV. At 2 uA the
noise closes the eye by a further 17 to 19 % of the swing and sets most of
the jitter. The lowest Q is 19.4 at ss_hot_bcs (a Gaussian BER estimate of
6e-84), which has the lowest transimpedance of the three corners. The slow
corner ss_hot has the widest vertical eye at 2 uA, because its higher
transimpedance outweighs its lower bandwidth at 100 Mb/s.

.. figure:: eye_50k_tt.png

   50 kOhm range at tt, dark to 10 uA.

.. figure:: eye_10k_tt.png

   10 kOhm range at tt, dark to 50 uA.

.. figure:: eye_50k_2ua_ss_hot_bcs.png

   50 kOhm range at ss_hot_bcs, dark to 2 uA, the lowest Q of the table.

The figures are generated by ``model/eyes.py`` and copied from
``build/eyes/``. Each trace is two bits about the sampling point, and every
bit of the record is drawn.

Limits
------

- The model is linear about the dark operating point. The change of the
  transistors between dark and full scale is not in the eye.
- The model bench's noise figures (``model_noise50_na`` and the chain's)
  integrate to 40 MHz as the specification's noise row does; the eye's
  output noise takes the whole band to 1.6 GHz, so it is the larger.
- The noise files are taken in the dark, so the shot noise of the light
  itself is left out.
- The opening is the extreme of one PRBS15 period with one noise seed, and
  the BER is an extrapolation of Q under a Gaussian assumption.
