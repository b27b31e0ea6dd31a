Crossing corners
================

The sign-off corners hold each range of the specification at its locked extremes. The crossings
below combine those ranges in the other ways that the specification allows: slow and cold, fast
and hot at either supply end, the skewed processes, and the resistor and MIM extremes against
the transistor extremes. The configuration ``crossings/lna.toml`` includes ``signoff/lna.toml``
whole, so its benches, cells, layout keys and rows are exactly those of sign-off, and it adds
only these corners.

===============  =======  =======  ========  =======  =======  =================
Corner           Process  vdd (V)  temp (C)  res      cap      Parameters
===============  =======  =======  ========  =======  =======  =================
ss_cold_1v62     ss       1.62     -40       high     high     iref_scale = 0.95
ff_hot_1v62      ff       1.62     85        low      low      iref_scale = 1.05
ff_hot_1v98      ff       1.98     85        low      low      iref_scale = 1.05
fs_27c_1v8       fs       1.8      27        typical  typical  iref_scale = 1
sf_27c_1v8       sf       1.8      27        typical  typical  iref_scale = 1
fs_hot_1v62      fs       1.62     85        typical  typical  iref_scale = 0.95
sf_hot_1v62      sf       1.62     85        typical  typical  iref_scale = 0.95
ff_cold_rc_high  ff       1.98     -40       high     high     iref_scale = 1.05
===============  =======  =======  ========  =======  =======  =================

The reference current sits at the end of its tolerance that pushes each transistor extreme
further: low with slow devices, where gm, gain and noise suffer, and high with fast ones, where
current, swing and the replica's drop are largest. The skewed processes take the nominal
reference at 27 C and the low end at 85 C and 1.62 V, as ss_hot does.

Running the crossings
---------------------

You run every crossing with ``make crossings``, which calls ``python3 -m lna.crossings``. It
runs one ``signoff sim`` at a time, each with at most two simulations, keeps its output and run
folder under ``build/crossings`` and rewrites this file. The verdict of each row is the one that
``signoff sim`` printed. A bench that failed, a figure that is missing and a row without a
verdict are shown as failed or missed and make the command exit non-zero. A missed row alone is
a finding and leaves the exit status at zero.

The benches run are sp, tran, stress, noise, startup, power_down. Mismatch rows are left out
(``--samples 0``), and so are the rows of other benches (mu_dm, mu_cm, p1db, cex_code,
tank_code, model_s11_fmin, s11_mismatch, nf_mismatch, cm_source_return,
vcas_source_margin_mismatch, headroom_mismatch, startup_mismatch, startup_sequence_mismatch). A
row that binds at fewer corners, or a stretch row, is shown with its value and gates nothing
here.

Results
-------

These results come from ``python3 -m lna.crossings``, run on 2026-12-25 at commit cc4ae20. For
each corner it ran ``signoff sim crossings/lna.toml sp tran stress noise startup power_down
--corner CORNER --samples 0 -j 2 --out build/crossings/CORNER``. The netlists, as ``signoff
sim`` reports them: Configured netlists.

===============  ==================  ===================================  =========  ===============  ======================
Corner           Row                 Figure                               Value      Limit            Result
===============  ==================  ===================================  =========  ===============  ======================
ss_cold_1v62     s11                 sp.s11_band_db                       -22.603    at most -10 dB   met
ss_cold_1v62     gain                sp.gain_db                           22.888     at least 10 dB   met
ss_cold_1v62     nf                  noise.nf_db                          1.875      at most 4.5 dB   met
ss_cold_1v62     power               tran.power_mw                        5.0049     at most 12 mW    met (binds at tt only)
ss_cold_1v62     function_tt         tran.gain_db                         22.881     at least 10 dB   met (binds at tt only)
ss_cold_1v62     function            tran.gain_db                         22.881     at least 10 dB   met
ss_cold_1v62     nf_stretch          noise.nf_db                          1.875      at most 3 dB     met (stretch)
ss_cold_1v62     gain_stretch        sp.gain_db                           22.888     at least 15 dB   met (stretch)
ss_cold_1v62     overstress          stress.overstress_v                  0.017604   at most 0.05 V   met
ss_cold_1v62     headroom            tran.headroom_v                      0.33489    at least 0.15 V  met
ss_cold_1v62     cascode_margin      stress.cascode_margin_v              0.43334    at least 0.1 V   met
ss_cold_1v62     core_current        tran.core_current_error_pct          0.21871    at most 3 %      met
ss_cold_1v62     iref_compliance     tran.iref_compliance_v               0.56963    at least 0.4 V   met
ss_cold_1v62     vcas_source_margin  tran.vcas_source_margin_v            0.12434    at least 0.05 V  met
ss_cold_1v62     startup             startup.startup_current_error_pct    0.22317    at most 3 %      met
ss_cold_1v62     startup_vcas        startup.startup_vcas_error_mv        0.0076275  at most 10 mV    met
ss_cold_1v62     off_current         power_down.off_current_ua            0.02032    at most 1 uA     met
ss_cold_1v62     wakeup              power_down.wakeup_current_error_pct  0.090282   at most 3 %      met
ff_hot_1v62      s11                 sp.s11_band_db                       -21.62     at most -10 dB   met
ff_hot_1v62      gain                sp.gain_db                           21.959     at least 10 dB   met
ff_hot_1v62      nf                  noise.nf_db                          2.6837     at most 4.5 dB   met
ff_hot_1v62      power               tran.power_mw                        5.5029     at most 12 mW    met (binds at tt only)
ff_hot_1v62      function_tt         tran.gain_db                         21.956     at least 10 dB   met (binds at tt only)
ff_hot_1v62      function            tran.gain_db                         21.956     at least 10 dB   met
ff_hot_1v62      nf_stretch          noise.nf_db                          2.6837     at most 3 dB     met (stretch)
ff_hot_1v62      gain_stretch        sp.gain_db                           21.959     at least 15 dB   met (stretch)
ff_hot_1v62      overstress          stress.overstress_v                  0.017454   at most 0.05 V   met
ff_hot_1v62      headroom            tran.headroom_v                      0.3403     at least 0.15 V  met
ff_hot_1v62      cascode_margin      stress.cascode_margin_v              0.37825    at least 0.1 V   met
ff_hot_1v62      core_current        tran.core_current_error_pct          0.69322    at most 3 %      met
ff_hot_1v62      iref_compliance     tran.iref_compliance_v               0.68615    at least 0.4 V   met
ff_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.24788    at least 0.05 V  met
ff_hot_1v62      startup             startup.startup_current_error_pct    0.69822    at most 3 %      met
ff_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.0047282  at most 10 mV    met
ff_hot_1v62      off_current         power_down.off_current_ua            0.066787   at most 1 uA     met
ff_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.57359    at most 3 %      met
ff_hot_1v98      s11                 sp.s11_band_db                       -21.441    at most -10 dB   met
ff_hot_1v98      gain                sp.gain_db                           22.116     at least 10 dB   met
ff_hot_1v98      nf                  noise.nf_db                          2.6433     at most 4.5 dB   met
ff_hot_1v98      power               tran.power_mw                        6.7953     at most 12 mW    met (binds at tt only)
ff_hot_1v98      function_tt         tran.gain_db                         22.114     at least 10 dB   met (binds at tt only)
ff_hot_1v98      function            tran.gain_db                         22.114     at least 10 dB   met
ff_hot_1v98      nf_stretch          noise.nf_db                          2.6433     at most 3 dB     met (stretch)
ff_hot_1v98      gain_stretch        sp.gain_db                           22.116     at least 15 dB   met (stretch)
ff_hot_1v98      overstress          stress.overstress_v                  0.017535   at most 0.05 V   met
ff_hot_1v98      headroom            tran.headroom_v                      0.38027    at least 0.15 V  met
ff_hot_1v98      cascode_margin      stress.cascode_margin_v              0.68829    at least 0.1 V   met
ff_hot_1v98      core_current        tran.core_current_error_pct          1.7645     at most 3 %      met
ff_hot_1v98      iref_compliance     tran.iref_compliance_v               1.047      at least 0.4 V   met
ff_hot_1v98      vcas_source_margin  tran.vcas_source_margin_v            0.59547    at least 0.05 V  met
ff_hot_1v98      startup             startup.startup_current_error_pct    1.7435     at most 3 %      met
ff_hot_1v98      startup_vcas        startup.startup_vcas_error_mv        0.005966   at most 10 mV    met
ff_hot_1v98      off_current         power_down.off_current_ua            0.10257    at most 1 uA     met
ff_hot_1v98      wakeup              power_down.wakeup_current_error_pct  1.6026     at most 3 %      met
fs_27c_1v8       s11                 sp.s11_band_db                       -20.102    at most -10 dB   met
fs_27c_1v8       gain                sp.gain_db                           22.377     at least 10 dB   met
fs_27c_1v8       nf                  noise.nf_db                          2.3813     at most 4.5 dB   met
fs_27c_1v8       power               tran.power_mw                        5.8892     at most 12 mW    met (binds at tt only)
fs_27c_1v8       function_tt         tran.gain_db                         22.366     at least 10 dB   met (binds at tt only)
fs_27c_1v8       function            tran.gain_db                         22.366     at least 10 dB   met
fs_27c_1v8       nf_stretch          noise.nf_db                          2.3813     at most 3 dB     met (stretch)
fs_27c_1v8       gain_stretch        sp.gain_db                           22.377     at least 15 dB   met (stretch)
fs_27c_1v8       overstress          stress.overstress_v                  0.017097   at most 0.05 V   met
fs_27c_1v8       headroom            tran.headroom_v                      0.33744    at least 0.15 V  met
fs_27c_1v8       cascode_margin      stress.cascode_margin_v              0.58471    at least 0.1 V   met
fs_27c_1v8       core_current        tran.core_current_error_pct          0.60318    at most 3 %      met
fs_27c_1v8       iref_compliance     tran.iref_compliance_v               0.76256    at least 0.4 V   met
fs_27c_1v8       vcas_source_margin  tran.vcas_source_margin_v            0.30496    at least 0.05 V  met
fs_27c_1v8       startup             startup.startup_current_error_pct    0.65468    at most 3 %      met
fs_27c_1v8       startup_vcas        startup.startup_vcas_error_mv        0.004077   at most 10 mV    met
fs_27c_1v8       off_current         power_down.off_current_ua            0.0082057  at most 1 uA     met
fs_27c_1v8       wakeup              power_down.wakeup_current_error_pct  0.35397    at most 3 %      met
sf_27c_1v8       s11                 sp.s11_band_db                       -22.197    at most -10 dB   met
sf_27c_1v8       gain                sp.gain_db                           22.575     at least 10 dB   met
sf_27c_1v8       nf                  noise.nf_db                          2.3261     at most 4.5 dB   met
sf_27c_1v8       power               tran.power_mw                        5.9027     at most 12 mW    met (binds at tt only)
sf_27c_1v8       function_tt         tran.gain_db                         22.563     at least 10 dB   met (binds at tt only)
sf_27c_1v8       function            tran.gain_db                         22.563     at least 10 dB   met
sf_27c_1v8       nf_stretch          noise.nf_db                          2.3261     at most 3 dB     met (stretch)
sf_27c_1v8       gain_stretch        sp.gain_db                           22.575     at least 15 dB   met (stretch)
sf_27c_1v8       overstress          stress.overstress_v                  0.017054   at most 0.05 V   met
sf_27c_1v8       headroom            tran.headroom_v                      0.36281    at least 0.15 V  met
sf_27c_1v8       cascode_margin      stress.cascode_margin_v              0.54801    at least 0.1 V   met
sf_27c_1v8       core_current        tran.core_current_error_pct          0.82708    at most 3 %      met
sf_27c_1v8       iref_compliance     tran.iref_compliance_v               0.86419    at least 0.4 V   met
sf_27c_1v8       vcas_source_margin  tran.vcas_source_margin_v            0.40231    at least 0.05 V  met
sf_27c_1v8       startup             startup.startup_current_error_pct    0.80646    at most 3 %      met
sf_27c_1v8       startup_vcas        startup.startup_vcas_error_mv        0.0053737  at most 10 mV    met
sf_27c_1v8       off_current         power_down.off_current_ua            0.0049536  at most 1 uA     met
sf_27c_1v8       wakeup              power_down.wakeup_current_error_pct  0.6913     at most 3 %      met
fs_hot_1v62      s11                 sp.s11_band_db                       -18.453    at most -10 dB   met
fs_hot_1v62      gain                sp.gain_db                           21.878     at least 10 dB   met
fs_hot_1v62      nf                  noise.nf_db                          2.9506     at most 4.5 dB   met
fs_hot_1v62      power               tran.power_mw                        5.0146     at most 12 mW    met (binds at tt only)
fs_hot_1v62      function_tt         tran.gain_db                         21.862     at least 10 dB   met (binds at tt only)
fs_hot_1v62      function            tran.gain_db                         21.862     at least 10 dB   met
fs_hot_1v62      nf_stretch          noise.nf_db                          2.9506     at most 3 dB     met (stretch)
fs_hot_1v62      gain_stretch        sp.gain_db                           21.878     at least 15 dB   met (stretch)
fs_hot_1v62      overstress          stress.overstress_v                  0.016195   at most 0.05 V   met
fs_hot_1v62      headroom            tran.headroom_v                      0.29754    at least 0.15 V  met
fs_hot_1v62      cascode_margin      stress.cascode_margin_v              0.41605    at least 0.1 V   met
fs_hot_1v62      core_current        tran.core_current_error_pct          0.33018    at most 3 %      met
fs_hot_1v62      iref_compliance     tran.iref_compliance_v               0.60691    at least 0.4 V   met
fs_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.15593    at least 0.05 V  met
fs_hot_1v62      startup             startup.startup_current_error_pct    0.31003    at most 3 %      met
fs_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.010117   at most 10 mV    met
fs_hot_1v62      off_current         power_down.off_current_ua            0.042402   at most 1 uA     met
fs_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.18844    at most 3 %      met
sf_hot_1v62      s11                 sp.s11_band_db                       -20.304    at most -10 dB   met
sf_hot_1v62      gain                sp.gain_db                           22.116     at least 10 dB   met
sf_hot_1v62      nf                  noise.nf_db                          2.8719     at most 4.5 dB   met
sf_hot_1v62      power               tran.power_mw                        5.0276     at most 12 mW    met (binds at tt only)
sf_hot_1v62      function_tt         tran.gain_db                         22.099     at least 10 dB   met (binds at tt only)
sf_hot_1v62      function            tran.gain_db                         22.099     at least 10 dB   met
sf_hot_1v62      nf_stretch          noise.nf_db                          2.8719     at most 3 dB     met (stretch)
sf_hot_1v62      gain_stretch        sp.gain_db                           22.116     at least 15 dB   met (stretch)
sf_hot_1v62      overstress          stress.overstress_v                  0.016152   at most 0.05 V   met
sf_hot_1v62      headroom            tran.headroom_v                      0.32325    at least 0.15 V  met
sf_hot_1v62      cascode_margin      stress.cascode_margin_v              0.37679    at least 0.1 V   met
sf_hot_1v62      core_current        tran.core_current_error_pct          0.57374    at most 3 %      met
sf_hot_1v62      iref_compliance     tran.iref_compliance_v               0.70876    at least 0.4 V   met
sf_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.25185    at least 0.05 V  met
sf_hot_1v62      startup             startup.startup_current_error_pct    0.55772    at most 3 %      met
sf_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.0085408  at most 10 mV    met
sf_hot_1v62      off_current         power_down.off_current_ua            0.014701   at most 1 uA     met
sf_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.25318    at most 3 %      met
ff_cold_rc_high  s11                 sp.s11_band_db                       -22.584    at most -10 dB   met
ff_cold_rc_high  gain                sp.gain_db                           23.256     at least 10 dB   met
ff_cold_rc_high  nf                  noise.nf_db                          1.644      at most 4.5 dB   met
ff_cold_rc_high  power               tran.power_mw                        6.8746     at most 12 mW    met (binds at tt only)
ff_cold_rc_high  function_tt         tran.gain_db                         23.252     at least 10 dB   met (binds at tt only)
ff_cold_rc_high  function            tran.gain_db                         23.252     at least 10 dB   met
ff_cold_rc_high  nf_stretch          noise.nf_db                          1.644      at most 3 dB     met (stretch)
ff_cold_rc_high  gain_stretch        sp.gain_db                           23.256     at least 15 dB   met (stretch)
ff_cold_rc_high  overstress          stress.overstress_v                  0.01858    at most 0.05 V   met
ff_cold_rc_high  headroom            tran.headroom_v                      0.49043    at least 0.15 V  met
ff_cold_rc_high  cascode_margin      stress.cascode_margin_v              0.58954    at least 0.1 V   met
ff_cold_rc_high  core_current        tran.core_current_error_pct          1.843      at most 3 %      met
ff_cold_rc_high  iref_compliance     tran.iref_compliance_v               0.9987     at least 0.4 V   met
ff_cold_rc_high  vcas_source_margin  tran.vcas_source_margin_v            0.46949    at least 0.05 V  met
ff_cold_rc_high  startup             startup.startup_current_error_pct    1.825      at most 3 %      met
ff_cold_rc_high  startup_vcas        startup.startup_vcas_error_mv        0.01173    at most 10 mV    met
ff_cold_rc_high  off_current         power_down.off_current_ua            0.069138   at most 1 uA     met
ff_cold_rc_high  wakeup              power_down.wakeup_current_error_pct  1.7532     at most 3 %      met
===============  ==================  ===================================  =========  ===============  ======================

Findings
--------

Every binding row was met at every crossing.

Figures without a row
---------------------

The benches also print these figures, which no row judges. They are shown for reference.

=================================================  ======================  =====================  ======================  ======================  ======================  ======================  ======================  ======================
Figure                                             ss_cold_1v62            ff_hot_1v62            ff_hot_1v98             fs_27c_1v8              sf_27c_1v8              fs_hot_1v62             sf_hot_1v62             ff_cold_rc_high
=================================================  ======================  =====================  ======================  ======================  ======================  ======================  ======================  ======================
noise.cex_code                                     2                       4                      4                       3                       3                       3                       3                       2
noise.cex_code_at_end                              0                       0                      0                       0                       0                       0                       0                       0
noise.nf_gate_induced_share_pct                    0.69628                 0.70166                0.70756                 0.68811                 0.69843                 0.6564                  0.66876                 0.74201
noise.noise_nonfinite_terms                        0                       0                      0                       0                       0                       0                       0                       0
noise.noise_sim_temp_k                             233.15                  358.15                 358.15                  300.15                  300.15                  358.15                  358.15                  233.15
noise.rgate_ohm                                    5                       5                      5                       5                       5                       5                       5                       5
noise.tank_code                                    1                       3                      3                       2                       2                       2                       2                       1
power_down.core_n                                  0.0014141               0.001574               0.0015907               0.0014954               0.0015002               0.0014164               0.0014212               0.0015894
power_down.core_p                                  0.0014141               0.001574               0.0015907               0.0014954               0.0015002               0.0014164               0.0014212               0.0015894
power_down.iref_off_v                              0.023609                0.030496               0.025409                0.026071                0.02375                 0.033006                0.029488                0.017313
power_down.off_current_reference_off_ua            0.02032                 0.066787               0.10257                 0.0018059               0.0044194               0.03583                 0.0026206               0.00028621
power_down.off_current_reference_on_ua             0.013515                0.045167               0.10155                 0.0082057               0.0049536               0.042402                0.014701                0.069138
power_down.pin_off                                 0.023609                0.030496               0.025409                0.026071                0.02375                 0.033006                0.029488                0.017313
power_down.reference                               0.00011795              0.00013042             0.00013047              0.00012418              0.00012415              0.00011781              0.00011813              0.00013017
power_down.settled                                 1.1607e-05              1.0809e-05             1.0883e-05              1.1422e-05              1.1275e-05              1.149e-05               1.1308e-05              1.2131e-05
power_down.supply_off                              2.032e-08               -6.6787e-08            -1.0257e-07             -1.8059e-09             4.4194e-09              -3.583e-08              -2.6206e-09             -2.8621e-10
power_down.supply_on                               -1.3514e-08             -4.5167e-08            -1.0155e-07             -8.2056e-09             4.9536e-09              -4.2402e-08             1.4701e-08              -6.9138e-08
power_down.wakeup_settle_us                        5.6065                  4.8087                 4.8834                  5.4221                  5.2746                  5.4896                  5.3084                  6.1313
sp.cex_code                                        2                       4                      4                       3                       3                       3                       3                       2
sp.cex_code_at_end                                 0                       0                      0                       0                       0                       0                       0                       0
sp.received_db                                     16.721                  15.957                 16.134                  16.216                  16.469                  15.503                  15.783                  17.442
sp.s11_worst_ghz                                   2.48                    2.4                    2.4                     2.48                    2.48                    2.48                    2.48                    2.4
sp.tank_code                                       1                       3                      3                       2                       2                       2                       2                       1
startup.settled                                    5.7743e-06..1.5777e-05  4.9178e-06..1.492e-05  4.9728e-06..1.4973e-05  5.5363e-06..1.5539e-05  5.3967e-06..1.5403e-05  5.6313e-06..1.5624e-05  5.4697e-06..1.5475e-05  6.2687e-06..1.6274e-05
startup.startup_late_reference_core_n_ua           1414.6                  1574.2                 1591                    1495.9                  1500.5                  1416.8                  1421.5                  1590.5
startup.startup_late_reference_core_p_ua           1414.6                  1574.2                 1591                    1495.9                  1500.5                  1416.8                  1421.5                  1590.5
startup.startup_late_reference_current_error_pct   0.17975                 0.69822                1.7069                  0.64272                 0.72288                 0.28739                 0.5422                  1.7064
startup.startup_late_reference_settle_us           5.7684                  4.9256                 4.977                   5.5347                  5.3989                  5.6271                  5.47                    6.2577
startup.startup_late_reference_vcas_error_mv       0.0039536               0.0035318              0.005966                0.00089687              0.0053737               0.010117                0.0085408               0.01173
startup.startup_later_reference_core_n_ua          1414.9                  1574.3                 1591                    1496.1                  1500.6                  1417                    1421.7                  1591.2
startup.startup_later_reference_core_p_ua          1414.9                  1574.3                 1591                    1496.1                  1500.6                  1417                    1421.7                  1591.2
startup.startup_later_reference_current_error_pct  0.196                   0.63695                1.7166                  0.65468                 0.7365                  0.24379                 0.55772                 1.7471
startup.startup_later_reference_settle_us          5.677                   4.8201                 4.8734                  5.4393                  5.3035                  5.5239                  5.3751                  6.1738
startup.startup_later_reference_vcas_error_mv      4.214e-06               0.0042013              0.0049109               0.0018788               0.0028026               0.0064366               0.0053438               0.0034406
startup.startup_sequence_error_pct                 0.041736                0.0072962              0.0043658               0.014103                0.010976                0.015135                0.015141                0.039896
startup.startup_slow_ramp_core_n_ua                1415.5                  1574.3                 1591.1                  1496.2                  1500.8                  1417.2                  1421.9                  1591.8
startup.startup_slow_ramp_core_p_ua                1415.5                  1574.3                 1591.1                  1496.2                  1500.8                  1417.2                  1421.9                  1591.8
startup.startup_slow_ramp_current_error_pct        0.21761                 0.6726                 1.7435                  0.58207                 0.80646                 0.31003                 0.55444                 1.825
startup.startup_slow_ramp_vcas_error_mv            0.0076275               0.0047282              0.0042624               0.004077                0.00068893              0.0037861               0.0022452               0.0046368
startup.startup_vcas_op_v                          1.435                   1.2884                 1.3008                  1.4217                  1.3243                  1.382                   1.2861                  1.449
startup.startup_with_supply_core_n_ua              1414.9                  1574.3                 1591                    1496.1                  1500.6                  1417                    1421.7                  1591.1
startup.startup_with_supply_core_p_ua              1414.9                  1574.3                 1591                    1496.1                  1500.6                  1417                    1421.7                  1591.1
startup.startup_with_supply_current_error_pct      0.22317                 0.66251                1.7235                  0.62994                 0.8006                  0.24896                 0.52485                 1.7489
startup.startup_with_supply_settle_us              5.7743                  4.9178                 4.9728                  5.5363                  5.3967                  5.6313                  5.4697                  6.2687
startup.startup_with_supply_vcas_error_mv          0.001499                0.0046635              0.0056346               0.002212                0.0027804               0.0065982               0.0032919               0.0048662
stress.cex_code                                    2                       4                      4                       3                       3                       3                       3                       2
stress.cex_code_at_end                             0                       0                      0                       0                       0                       0                       0                       0
stress.overstress_tank0_v                          0.017531                0.017454               0.017535                0.017097                0.017054                0.016195                0.016152                0.018543
stress.overstress_trimmed_v                        0.017604                0.017034               0.017082                0.016977                0.016879                0.016084                0.015993                0.01858
stress.tank_code                                   1                       3                      3                       2                       2                       2                       2                       1
tran.cex_code                                      2                       4                      4                       3                       3                       3                       3                       2
tran.cex_code_at_end                               0                       0                      0                       0                       0                       0                       0                       0
tran.core_current_error_n_pct                      0.18836                 0.6684                 1.7394                  0.57603                 0.80057                 0.30392                 0.54809                 1.8136
tran.core_current_error_p_pct                      0.21871                 0.69322                1.7645                  0.60318                 0.82708                 0.33018                 0.57374                 1.843
tran.core_current_ma                               1.4155                  1.5746                 1.5914                  1.4965                  1.5011                  1.4175                  1.4222                  1.592
tran.core_current_signed_error_pct                 0.21871                 0.69322                1.7645                  0.60318                 0.82708                 0.33018                 0.57374                 1.843
tran.headroom_m1_v                                 0.33489                 0.3403                 0.38027                 0.33744                 0.36281                 0.29754                 0.32325                 0.49043
tran.headroom_m3_v                                 0.63504                 0.54851                0.8635                  0.77089                 0.73889                 0.58594                 0.55185                 0.80404
tran.iref_v                                        1.0503                  0.93373                0.9329                  1.0373                  0.9357                  1.013                   0.91113                 0.98119
tran.reference_mw                                  0.19237                 0.21263                0.25988                 0.225                   0.225                   0.19237                 0.19237                 0.25988
tran.supply_mw                                     4.8126                  5.2903                 6.5354                  5.6642                  5.6777                  4.8222                  4.8352                  6.6147
tran.tank_code                                     1                       3                      3                       2                       2                       2                       2                       1
=================================================  ======================  =====================  ======================  ======================  ======================  ======================  ======================  ======================
