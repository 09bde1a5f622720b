Crossing runs
=============

The five corners of the sign-off do not cross every extreme of process,
temperature, supply and passives. We ran the short benches (ac, step, zero,
transfer, prbs and loop) once more at the seven crossings below, with the
conveyor core extracted from its layout and the TIA and bias as schematics,
and without mismatch. Every figure is judged against the limit of the row
that reads it, stretch rows included.

=================  =======  ===========  ==========  ========
Crossing           Process  Temperature  Supply      Passives
=================  =======  ===========  ==========  ========
ff_hot_low_wcs     ff       125 C        2.7 V       wcs
ff_hot_low_bcs     ff       125 C        2.7 V       bcs
ss_cold_low_bcs    ss       -40 C        2.7 V       bcs
ff_cold_high_wcs   ff       -40 C        3.6 V       wcs
ss_hot_high_wcs    ss       125 C        3.6 V       wcs
tt_hot_low_wcs     tt       125 C        2.7 V       wcs
ff_hot_high_wcs    ff       125 C        3.6 V       wcs
=================  =======  ===========  ==========  ========

The table was made by

::

   make crossings

which runs ``benches/crossings.py`` on ``benches/crossings.toml`` and writes
``build/crossings.rst``. No figure misses its limit. The thinnest margins
are those of M6c (98.0 mV), M_TIA (200.3 mV) and the VREF follower
(204.9 mV) at ff, 125 C, 3.6 V with wcs passives, and of M7 (87.2 mV) at
ss, -40 C, 2.7 V with bcs passives. The lowest 50 kOhm bandwidth is
72.5 MHz at ff, 125 C, 2.7 V with wcs passives, where the first circuit
gave 57 MHz.

Results
-------

================  ======================  =======  ============  ====  =============
Crossing          Row                     Figure   Limit         Unit  Status
================  ======================  =======  ============  ====  =============
ff_hot_low_wcs    bw_50k                  72.51    >= 40         MHz   met
ff_hot_low_wcs    bw_10k                  171.7    >= 100        MHz   met
ff_hot_low_wcs    bw_50k_stretch          72.51    >= 60         MHz   met (stretch)
ff_hot_low_wcs    overshoot_50k           4.406    <= 15         %     met
ff_hot_low_wcs    overshoot_10k           7.092    <= 15         %     met
ff_hot_low_wcs    zt_ratio                5.013    4.85 to 5.15        met
ff_hot_low_wcs    zt_50k                  52.09    37.5 to 62.5  kOhm  met
ff_hot_low_wcs    zt_10k                  10.39    7.5 to 12.5   kOhm  met
ff_hot_low_wcs    zero_light_difference   -1.298   -50 to 50     mV    met
ff_hot_low_wcs    function_tt             0        <= 0                met
ff_hot_low_wcs    function                0        <= 0                met
ff_hot_low_wcs    tia_margin_50k          85.37    >= 45         deg   met
ff_hot_low_wcs    tia_margin_10k          68.19    >= 45         deg   met
ff_hot_low_wcs    conveyor_loop           0.3025   <= 0.9              met
ff_hot_low_wcs    vref_margin             72.07    >= 45         deg   met
ff_hot_low_wcs    tia_headroom            200.5    >= 0          mV    met
ff_hot_low_wcs    flip_cascode_m6c        106.7    >= 0          mV    met
ff_hot_low_wcs    flip_cascode_m7c        160.2    >= 0          mV    met
ff_hot_low_wcs    flip_mirror_m7          107.8    >= 0          mV    met
ff_hot_low_wcs    vref_follower_headroom  204.9    >= 0          mV    met
ff_hot_low_bcs    bw_50k                  83.42    >= 40         MHz   met
ff_hot_low_bcs    bw_10k                  195.6    >= 100        MHz   met
ff_hot_low_bcs    bw_50k_stretch          83.42    >= 60         MHz   met (stretch)
ff_hot_low_bcs    overshoot_50k           7.177    <= 15         %     met
ff_hot_low_bcs    overshoot_10k           8.779    <= 15         %     met
ff_hot_low_bcs    zt_ratio                5.064    4.85 to 5.15        met
ff_hot_low_bcs    zt_50k                  42.41    37.5 to 62.5  kOhm  met
ff_hot_low_bcs    zt_10k                  8.374    7.5 to 12.5   kOhm  met
ff_hot_low_bcs    zero_light_difference   -0.6818  -50 to 50     mV    met
ff_hot_low_bcs    function_tt             0        <= 0                met
ff_hot_low_bcs    function                0        <= 0                met
ff_hot_low_bcs    tia_margin_50k          77.13    >= 45         deg   met
ff_hot_low_bcs    tia_margin_10k          62.65    >= 45         deg   met
ff_hot_low_bcs    conveyor_loop           0.3107   <= 0.9              met
ff_hot_low_bcs    vref_margin             66.48    >= 45         deg   met
ff_hot_low_bcs    tia_headroom            249.7    >= 0          mV    met
ff_hot_low_bcs    flip_cascode_m6c        108.5    >= 0          mV    met
ff_hot_low_bcs    flip_cascode_m7c        166      >= 0          mV    met
ff_hot_low_bcs    flip_mirror_m7          107.8    >= 0          mV    met
ff_hot_low_bcs    vref_follower_headroom  369.2    >= 0          mV    met
ss_cold_low_bcs   bw_50k                  103.2    >= 40         MHz   met
ss_cold_low_bcs   bw_10k                  240.7    >= 100        MHz   met
ss_cold_low_bcs   bw_50k_stretch          103.2    >= 60         MHz   met (stretch)
ss_cold_low_bcs   overshoot_50k           5.772    <= 15         %     met
ss_cold_low_bcs   overshoot_10k           8.858    <= 15         %     met
ss_cold_low_bcs   zt_ratio                4.992    4.85 to 5.15        met
ss_cold_low_bcs   zt_50k                  41.72    37.5 to 62.5  kOhm  met
ss_cold_low_bcs   zt_10k                  8.357    7.5 to 12.5   kOhm  met
ss_cold_low_bcs   zero_light_difference   -1.446   -50 to 50     mV    met
ss_cold_low_bcs   function_tt             0        <= 0                met
ss_cold_low_bcs   function                0        <= 0                met
ss_cold_low_bcs   tia_margin_50k          79.24    >= 45         deg   met
ss_cold_low_bcs   tia_margin_10k          63.98    >= 45         deg   met
ss_cold_low_bcs   conveyor_loop           0.2872   <= 0.9              met
ss_cold_low_bcs   vref_margin             67.12    >= 45         deg   met
ss_cold_low_bcs   tia_headroom            499.7    >= 0          mV    met
ss_cold_low_bcs   flip_cascode_m6c        453.5    >= 0          mV    met
ss_cold_low_bcs   flip_cascode_m7c        465.6    >= 0          mV    met
ss_cold_low_bcs   flip_mirror_m7          87.18    >= 0          mV    met
ss_cold_low_bcs   vref_follower_headroom  519.8    >= 0          mV    met
ff_cold_high_wcs  bw_50k                  83.28    >= 40         MHz   met
ff_cold_high_wcs  bw_10k                  210      >= 100        MHz   met
ff_cold_high_wcs  bw_50k_stretch          83.28    >= 60         MHz   met (stretch)
ff_cold_high_wcs  overshoot_50k           1.541    <= 15         %     met
ff_cold_high_wcs  overshoot_10k           5.31     <= 15         %     met
ff_cold_high_wcs  zt_ratio                4.948    4.85 to 5.15        met
ff_cold_high_wcs  zt_50k                  51.66    37.5 to 62.5  kOhm  met
ff_cold_high_wcs  zt_10k                  10.44    7.5 to 12.5   kOhm  met
ff_cold_high_wcs  zero_light_difference   -1.98    -50 to 50     mV    met
ff_cold_high_wcs  function_tt             0        <= 0                met
ff_cold_high_wcs  function                0        <= 0                met
ff_cold_high_wcs  tia_margin_50k          92.1     >= 45         deg   met
ff_cold_high_wcs  tia_margin_10k          72.59    >= 45         deg   met
ff_cold_high_wcs  conveyor_loop           0.2756   <= 0.9              met
ff_cold_high_wcs  vref_margin             74.09    >= 45         deg   met
ff_cold_high_wcs  tia_headroom            352.7    >= 0          mV    met
ff_cold_high_wcs  flip_cascode_m6c        368.8    >= 0          mV    met
ff_cold_high_wcs  flip_cascode_m7c        337.5    >= 0          mV    met
ff_cold_high_wcs  flip_mirror_m7          104.7    >= 0          mV    met
ff_cold_high_wcs  vref_follower_headroom  255.7    >= 0          mV    met
ss_hot_high_wcs   bw_50k                  74.35    >= 40         MHz   met
ss_hot_high_wcs   bw_10k                  173.9    >= 100        MHz   met
ss_hot_high_wcs   bw_50k_stretch          74.35    >= 60         MHz   met (stretch)
ss_hot_high_wcs   overshoot_50k           4.977    <= 15         %     met
ss_hot_high_wcs   overshoot_10k           7.648    <= 15         %     met
ss_hot_high_wcs   zt_ratio                5.026    4.85 to 5.15        met
ss_hot_high_wcs   zt_50k                  52.4     37.5 to 62.5  kOhm  met
ss_hot_high_wcs   zt_10k                  10.43    7.5 to 12.5   kOhm  met
ss_hot_high_wcs   zero_light_difference   -0.4266  -50 to 50     mV    met
ss_hot_high_wcs   function_tt             0        <= 0                met
ss_hot_high_wcs   function                0        <= 0                met
ss_hot_high_wcs   tia_margin_50k          83.05    >= 45         deg   met
ss_hot_high_wcs   tia_margin_10k          66.97    >= 45         deg   met
ss_hot_high_wcs   conveyor_loop           0.3063   <= 0.9              met
ss_hot_high_wcs   vref_margin             71.59    >= 45         deg   met
ss_hot_high_wcs   tia_headroom            294.2    >= 0          mV    met
ss_hot_high_wcs   flip_cascode_m6c        163      >= 0          mV    met
ss_hot_high_wcs   flip_cascode_m7c        263.7    >= 0          mV    met
ss_hot_high_wcs   flip_mirror_m7          93.69    >= 0          mV    met
ss_hot_high_wcs   vref_follower_headroom  317.1    >= 0          mV    met
tt_hot_low_wcs    bw_50k                  72.76    >= 40         MHz   met
tt_hot_low_wcs    bw_10k                  171      >= 100        MHz   met
tt_hot_low_wcs    bw_50k_stretch          72.76    >= 60         MHz   met (stretch)
tt_hot_low_wcs    overshoot_50k           4.729    <= 15         %     met
tt_hot_low_wcs    overshoot_10k           7.389    <= 15         %     met
tt_hot_low_wcs    zt_ratio                5.015    4.85 to 5.15        met
tt_hot_low_wcs    zt_50k                  52.07    37.5 to 62.5  kOhm  met
tt_hot_low_wcs    zt_10k                  10.38    7.5 to 12.5   kOhm  met
tt_hot_low_wcs    zero_light_difference   -1.506   -50 to 50     mV    met
tt_hot_low_wcs    function_tt             0        <= 0                met
tt_hot_low_wcs    function                0        <= 0                met
tt_hot_low_wcs    tia_margin_50k          84.09    >= 45         deg   met
tt_hot_low_wcs    tia_margin_10k          67.51    >= 45         deg   met
tt_hot_low_wcs    conveyor_loop           0.3038   <= 0.9              met
tt_hot_low_wcs    vref_margin             71.9     >= 45         deg   met
tt_hot_low_wcs    tia_headroom            248.7    >= 0          mV    met
tt_hot_low_wcs    flip_cascode_m6c        140.6    >= 0          mV    met
tt_hot_low_wcs    flip_cascode_m7c        214.7    >= 0          mV    met
tt_hot_low_wcs    flip_mirror_m7          100.8    >= 0          mV    met
tt_hot_low_wcs    vref_follower_headroom  262.1    >= 0          mV    met
ff_hot_high_wcs   bw_50k                  73.49    >= 40         MHz   met
ff_hot_high_wcs   bw_10k                  175.2    >= 100        MHz   met
ff_hot_high_wcs   bw_50k_stretch          73.49    >= 60         MHz   met (stretch)
ff_hot_high_wcs   overshoot_50k           4.267    <= 15         %     met
ff_hot_high_wcs   overshoot_10k           7.015    <= 15         %     met
ff_hot_high_wcs   zt_ratio                5.016    4.85 to 5.15        met
ff_hot_high_wcs   zt_50k                  52.41    37.5 to 62.5  kOhm  met
ff_hot_high_wcs   zt_10k                  10.45    7.5 to 12.5   kOhm  met
ff_hot_high_wcs   zero_light_difference   -0.6656  -50 to 50     mV    met
ff_hot_high_wcs   function_tt             0        <= 0                met
ff_hot_high_wcs   function                0        <= 0                met
ff_hot_high_wcs   tia_margin_50k          85.83    >= 45         deg   met
ff_hot_high_wcs   tia_margin_10k          68.36    >= 45         deg   met
ff_hot_high_wcs   conveyor_loop           0.3035   <= 0.9              met
ff_hot_high_wcs   vref_margin             71.98    >= 45         deg   met
ff_hot_high_wcs   tia_headroom            200.3    >= 0          mV    met
ff_hot_high_wcs   flip_cascode_m6c        97.95    >= 0          mV    met
ff_hot_high_wcs   flip_cascode_m7c        155.1    >= 0          mV    met
ff_hot_high_wcs   flip_mirror_m7          108.2    >= 0          mV    met
ff_hot_high_wcs   vref_follower_headroom  204.9    >= 0          mV    met
================  ======================  =======  ============  ====  =============
