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
vcas_source_margin_mismatch, headroom_mismatch). A row that binds at fewer corners, or a stretch
row, is shown with its value and gates nothing here.

Results
-------

These results come from ``python3 -m lna.crossings``, run on 2026-12-25 at commit 2bbb447. For
each corner it ran ``signoff sim crossings/lna.toml sp tran stress noise startup power_down
--corner CORNER --samples 0 -j 2 --out build/crossings/CORNER``. The netlists, as ``signoff
sim`` reports them: Configured netlists.

===============  ==================  ===================================  =========  ===============  ======================
Corner           Row                 Figure                               Value      Limit            Result
===============  ==================  ===================================  =========  ===============  ======================
ss_cold_1v62     s11                 sp.s11_band_db                       -22.603    at most -10 dB   met
ss_cold_1v62     gain                sp.gain_db                           22.888     at least 10 dB   met
ss_cold_1v62     nf                  noise.nf_db                          1.875      at most 4.5 dB   met
ss_cold_1v62     power               tran.power_mw                        5.0024     at most 12 mW    met (binds at tt only)
ss_cold_1v62     function_tt         tran.gain_db                         22.881     at least 10 dB   met (binds at tt only)
ss_cold_1v62     function            tran.gain_db                         22.881     at least 10 dB   met
ss_cold_1v62     nf_stretch          noise.nf_db                          1.875      at most 3 dB     met (stretch)
ss_cold_1v62     gain_stretch        sp.gain_db                           22.888     at least 15 dB   met (stretch)
ss_cold_1v62     overstress          stress.overstress_v                  0.017604   at most 0.05 V   met
ss_cold_1v62     headroom            tran.headroom_v                      0.33489    at least 0.15 V  met
ss_cold_1v62     cascode_margin      stress.cascode_margin_v              0.43334    at least 0.1 V   met
ss_cold_1v62     core_current        tran.core_current_error_pct          0.21869    at most 3 %      met
ss_cold_1v62     iref_compliance     tran.iref_compliance_v               0.56963    at least 0.4 V   met
ss_cold_1v62     vcas_source_margin  tran.vcas_source_margin_v            0.12434    at least 0.05 V  met
ss_cold_1v62     startup             startup.startup_current_error_pct    0.17547    at most 3 %      met
ss_cold_1v62     startup_vcas        startup.startup_vcas_error_mv        0.003      at most 10 mV    met
ss_cold_1v62     off_current         power_down.off_current_ua            0.017913   at most 1 uA     met
ss_cold_1v62     wakeup              power_down.wakeup_current_error_pct  0.1149     at most 3 %      met
ff_hot_1v62      s11                 sp.s11_band_db                       -21.62     at most -10 dB   met
ff_hot_1v62      gain                sp.gain_db                           21.959     at least 10 dB   met
ff_hot_1v62      nf                  noise.nf_db                          2.6837     at most 4.5 dB   met
ff_hot_1v62      power               tran.power_mw                        5.5031     at most 12 mW    met (binds at tt only)
ff_hot_1v62      function_tt         tran.gain_db                         21.956     at least 10 dB   met (binds at tt only)
ff_hot_1v62      function            tran.gain_db                         21.956     at least 10 dB   met
ff_hot_1v62      nf_stretch          noise.nf_db                          2.6837     at most 3 dB     met (stretch)
ff_hot_1v62      gain_stretch        sp.gain_db                           21.959     at least 15 dB   met (stretch)
ff_hot_1v62      overstress          stress.overstress_v                  0.017453   at most 0.05 V   met
ff_hot_1v62      headroom            tran.headroom_v                      0.3403     at least 0.15 V  met
ff_hot_1v62      cascode_margin      stress.cascode_margin_v              0.37825    at least 0.1 V   met
ff_hot_1v62      core_current        tran.core_current_error_pct          0.69322    at most 3 %      met
ff_hot_1v62      iref_compliance     tran.iref_compliance_v               0.68615    at least 0.4 V   met
ff_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.24788    at least 0.05 V  met
ff_hot_1v62      startup             startup.startup_current_error_pct    0.66938    at most 3 %      met
ff_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.007      at most 10 mV    met
ff_hot_1v62      off_current         power_down.off_current_ua            0.12586    at most 1 uA     met
ff_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.63955    at most 3 %      met
ff_hot_1v98      s11                 sp.s11_band_db                       -21.44     at most -10 dB   met
ff_hot_1v98      gain                sp.gain_db                           22.117     at least 10 dB   met
ff_hot_1v98      nf                  noise.nf_db                          2.6431     at most 4.5 dB   met
ff_hot_1v98      power               tran.power_mw                        6.8274     at most 12 mW    met (binds at tt only)
ff_hot_1v98      function_tt         tran.gain_db                         22.114     at least 10 dB   met (binds at tt only)
ff_hot_1v98      function            tran.gain_db                         22.114     at least 10 dB   met
ff_hot_1v98      nf_stretch          noise.nf_db                          2.6431     at most 3 dB     met (stretch)
ff_hot_1v98      gain_stretch        sp.gain_db                           22.117     at least 15 dB   met (stretch)
ff_hot_1v98      overstress          stress.overstress_v                  0.017536   at most 0.05 V   met
ff_hot_1v98      headroom            tran.headroom_v                      0.38123    at least 0.15 V  met
ff_hot_1v98      cascode_margin      stress.cascode_margin_v              0.68735    at least 0.1 V   met
ff_hot_1v98      core_current        tran.core_current_error_pct          1.7642     at most 3 %      met
ff_hot_1v98      iref_compliance     tran.iref_compliance_v               1.0471     at least 0.4 V   met
ff_hot_1v98      vcas_source_margin  tran.vcas_source_margin_v            0.59434    at least 0.05 V  met
ff_hot_1v98      startup             startup.startup_current_error_pct    1.7416     at most 3 %      met
ff_hot_1v98      startup_vcas        startup.startup_vcas_error_mv        0.005      at most 10 mV    met
ff_hot_1v98      off_current         power_down.off_current_ua            0.10608    at most 1 uA     met
ff_hot_1v98      wakeup              power_down.wakeup_current_error_pct  1.7056     at most 3 %      met
fs_27c_1v8       s11                 sp.s11_band_db                       -20.102    at most -10 dB   met
fs_27c_1v8       gain                sp.gain_db                           22.377     at least 10 dB   met
fs_27c_1v8       nf                  noise.nf_db                          2.3813     at most 4.5 dB   met
fs_27c_1v8       power               tran.power_mw                        5.8873     at most 12 mW    met (binds at tt only)
fs_27c_1v8       function_tt         tran.gain_db                         22.366     at least 10 dB   met (binds at tt only)
fs_27c_1v8       function            tran.gain_db                         22.366     at least 10 dB   met
fs_27c_1v8       nf_stretch          noise.nf_db                          2.3813     at most 3 dB     met (stretch)
fs_27c_1v8       gain_stretch        sp.gain_db                           22.377     at least 15 dB   met (stretch)
fs_27c_1v8       overstress          stress.overstress_v                  0.017096   at most 0.05 V   met
fs_27c_1v8       headroom            tran.headroom_v                      0.33744    at least 0.15 V  met
fs_27c_1v8       cascode_margin      stress.cascode_margin_v              0.58471    at least 0.1 V   met
fs_27c_1v8       core_current        tran.core_current_error_pct          0.60317    at most 3 %      met
fs_27c_1v8       iref_compliance     tran.iref_compliance_v               0.76256    at least 0.4 V   met
fs_27c_1v8       vcas_source_margin  tran.vcas_source_margin_v            0.30496    at least 0.05 V  met
fs_27c_1v8       startup             startup.startup_current_error_pct    0.57058    at most 3 %      met
fs_27c_1v8       startup_vcas        startup.startup_vcas_error_mv        0.002      at most 10 mV    met
fs_27c_1v8       off_current         power_down.off_current_ua            0.0084595  at most 1 uA     met
fs_27c_1v8       wakeup              power_down.wakeup_current_error_pct  0.51914    at most 3 %      met
sf_27c_1v8       s11                 sp.s11_band_db                       -22.197    at most -10 dB   met
sf_27c_1v8       gain                sp.gain_db                           22.575     at least 10 dB   met
sf_27c_1v8       nf                  noise.nf_db                          2.3261     at most 4.5 dB   met
sf_27c_1v8       power               tran.power_mw                        5.9005     at most 12 mW    met (binds at tt only)
sf_27c_1v8       function_tt         tran.gain_db                         22.563     at least 10 dB   met (binds at tt only)
sf_27c_1v8       function            tran.gain_db                         22.563     at least 10 dB   met
sf_27c_1v8       nf_stretch          noise.nf_db                          2.3261     at most 3 dB     met (stretch)
sf_27c_1v8       gain_stretch        sp.gain_db                           22.575     at least 15 dB   met (stretch)
sf_27c_1v8       overstress          stress.overstress_v                  0.017054   at most 0.05 V   met
sf_27c_1v8       headroom            tran.headroom_v                      0.36281    at least 0.15 V  met
sf_27c_1v8       cascode_margin      stress.cascode_margin_v              0.54801    at least 0.1 V   met
sf_27c_1v8       core_current        tran.core_current_error_pct          0.82706    at most 3 %      met
sf_27c_1v8       iref_compliance     tran.iref_compliance_v               0.86419    at least 0.4 V   met
sf_27c_1v8       vcas_source_margin  tran.vcas_source_margin_v            0.40231    at least 0.05 V  met
sf_27c_1v8       startup             startup.startup_current_error_pct    0.79562    at most 3 %      met
sf_27c_1v8       startup_vcas        startup.startup_vcas_error_mv        0.006      at most 10 mV    met
sf_27c_1v8       off_current         power_down.off_current_ua            0.015255   at most 1 uA     met
sf_27c_1v8       wakeup              power_down.wakeup_current_error_pct  0.75315    at most 3 %      met
fs_hot_1v62      s11                 sp.s11_band_db                       -18.453    at most -10 dB   met
fs_hot_1v62      gain                sp.gain_db                           21.878     at least 10 dB   met
fs_hot_1v62      nf                  noise.nf_db                          2.9506     at most 4.5 dB   met
fs_hot_1v62      power               tran.power_mw                        5.0132     at most 12 mW    met (binds at tt only)
fs_hot_1v62      function_tt         tran.gain_db                         21.862     at least 10 dB   met (binds at tt only)
fs_hot_1v62      function            tran.gain_db                         21.862     at least 10 dB   met
fs_hot_1v62      nf_stretch          noise.nf_db                          2.9506     at most 3 dB     met (stretch)
fs_hot_1v62      gain_stretch        sp.gain_db                           21.878     at least 15 dB   met (stretch)
fs_hot_1v62      overstress          stress.overstress_v                  0.016194   at most 0.05 V   met
fs_hot_1v62      headroom            tran.headroom_v                      0.29754    at least 0.15 V  met
fs_hot_1v62      cascode_margin      stress.cascode_margin_v              0.41605    at least 0.1 V   met
fs_hot_1v62      core_current        tran.core_current_error_pct          0.33016    at most 3 %      met
fs_hot_1v62      iref_compliance     tran.iref_compliance_v               0.60691    at least 0.4 V   met
fs_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.15593    at least 0.05 V  met
fs_hot_1v62      startup             startup.startup_current_error_pct    0.29592    at most 3 %      met
fs_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.011      at most 10 mV    met
fs_hot_1v62      off_current         power_down.off_current_ua            0.031583   at most 1 uA     met
fs_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.2402     at most 3 %      met
sf_hot_1v62      s11                 sp.s11_band_db                       -20.304    at most -10 dB   met
sf_hot_1v62      gain                sp.gain_db                           22.116     at least 10 dB   met
sf_hot_1v62      nf                  noise.nf_db                          2.8719     at most 4.5 dB   met
sf_hot_1v62      power               tran.power_mw                        5.0259     at most 12 mW    met (binds at tt only)
sf_hot_1v62      function_tt         tran.gain_db                         22.099     at least 10 dB   met (binds at tt only)
sf_hot_1v62      function            tran.gain_db                         22.099     at least 10 dB   met
sf_hot_1v62      nf_stretch          noise.nf_db                          2.8719     at most 3 dB     met (stretch)
sf_hot_1v62      gain_stretch        sp.gain_db                           22.116     at least 15 dB   met (stretch)
sf_hot_1v62      overstress          stress.overstress_v                  0.016151   at most 0.05 V   met
sf_hot_1v62      headroom            tran.headroom_v                      0.32325    at least 0.15 V  met
sf_hot_1v62      cascode_margin      stress.cascode_margin_v              0.3768     at least 0.1 V   met
sf_hot_1v62      core_current        tran.core_current_error_pct          0.57372    at most 3 %      met
sf_hot_1v62      iref_compliance     tran.iref_compliance_v               0.70876    at least 0.4 V   met
sf_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.25185    at least 0.05 V  met
sf_hot_1v62      startup             startup.startup_current_error_pct    0.53979    at most 3 %      met
sf_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.009      at most 10 mV    met
sf_hot_1v62      off_current         power_down.off_current_ua            0.079911   at most 1 uA     met
sf_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.4744     at most 3 %      met
ff_cold_rc_high  s11                 sp.s11_band_db                       -22.584    at most -10 dB   met
ff_cold_rc_high  gain                sp.gain_db                           23.256     at least 10 dB   met
ff_cold_rc_high  nf                  noise.nf_db                          1.644      at most 4.5 dB   met
ff_cold_rc_high  power               tran.power_mw                        6.8725     at most 12 mW    met (binds at tt only)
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
ff_cold_rc_high  startup             startup.startup_current_error_pct    1.7816     at most 3 %      met
ff_cold_rc_high  startup_vcas        startup.startup_vcas_error_mv        0.012      at most 10 mV    met
ff_cold_rc_high  off_current         power_down.off_current_ua            0.034264   at most 1 uA     met
ff_cold_rc_high  wakeup              power_down.wakeup_current_error_pct  1.6667     at most 3 %      met
===============  ==================  ===================================  =========  ===============  ======================

Findings
--------

Every binding row was met at every crossing.

Figures without a row
---------------------

The benches also print these figures, which no row judges. They are shown for reference.

================================================  =====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================
Figure                                            ss_cold_1v62           ff_hot_1v62             ff_hot_1v98             fs_27c_1v8              sf_27c_1v8              fs_hot_1v62             sf_hot_1v62             ff_cold_rc_high
================================================  =====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================
noise.cex_code                                    2                      4                       4                       3                       3                       3                       3                       2
noise.cex_code_at_end                             0                      0                       0                       0                       0                       0                       0                       0
noise.nf_gate_induced_share_pct                   0.69628                0.70166                 0.7076                  0.68811                 0.69843                 0.6564                  0.66876                 0.74201
noise.noise_nonfinite_terms                       0                      0                       0                       0                       0                       0                       0                       0
noise.noise_sim_temp_k                            233.15                 358.15                  358.15                  300.15                  300.15                  358.15                  358.15                  233.15
noise.rgate_ohm                                   5                      5                       5                       5                       5                       5                       5                       5
noise.tank_code                                   1                      3                       3                       2                       2                       2                       2                       1
power_down.core_n                                 0.0014136              0.001574                0.0015907               0.0014954               0.0015                  0.0014162               0.001421                0.0015892
power_down.core_p                                 0.0014136              0.001574                0.0015907               0.0014954               0.0015                  0.0014162               0.001421                0.0015892
power_down.iref_off_v                             0.023609               0.030491                0.025409                0.026071                0.02375                 0.033006                0.029489                0.017318
power_down.off_current_reference_off_ua           0.00081693             0.054718                0.078631                0.0024616               0.008983                0.031583                7.1507e-05              0.030582
power_down.off_current_reference_on_ua            0.017913               0.12586                 0.10608                 0.0084595               0.015255                0.020889                0.079911                0.034264
power_down.pin_off                                0.023609               0.030491                0.025409                0.026071                0.02375                 0.033006                0.029489                0.017318
power_down.reference                              0.00011767             0.00013033              0.00013034              0.00012397              0.00012407              0.00011773              0.00011785              0.00013026
power_down.settled                                1.1985e-05             1.0952e-05              1.0959e-05              1.1543e-05              1.1432e-05              1.1672e-05              1.1558e-05              1.2203e-05
power_down.supply_off                             8.1693e-10             -5.4718e-08             -7.8631e-08             -2.4616e-09             -8.983e-09              -3.1583e-08             7.1507e-11              -3.0582e-08
power_down.supply_on                              1.7913e-08             -1.2586e-07             -1.0608e-07             -8.4595e-09             -1.5255e-08             -2.0889e-08             7.9911e-08              3.4264e-08
power_down.wakeup_settle_us                       5.9847                 4.9525                  4.9587                  5.5428                  5.4319                  5.6715                  5.5576                  6.2034
sp.cex_code                                       2                      4                       4                       3                       3                       3                       3                       2
sp.cex_code_at_end                                0                      0                       0                       0                       0                       0                       0                       0
sp.received_db                                    16.721                 15.957                  16.135                  16.216                  16.469                  15.503                  15.783                  17.442
sp.s11_worst_ghz                                  2.48                   2.4                     2.4                     2.48                    2.48                    2.48                    2.48                    2.4
sp.tank_code                                      1                      3                       3                       2                       2                       2                       2                       1
startup.core_n                                    0.0014147..0.0014148   0.0015742..0.0015743    0.0015909..0.001591     0.0014958..0.0014961    0.0015004..0.0015006    0.0014168..0.001417     0.0014215..0.0014217    0.0015905..0.0015911
startup.core_p                                    0.0014147..0.0014148   0.0015742..0.0015743    0.0015909..0.001591     0.0014958..0.0014961    0.0015004..0.0015006    0.0014168..0.001417     0.0014215..0.0014217    0.0015905..0.0015911
startup.reference                                 0.0001177..0.0001177   0.00013032..0.00013032  0.00013032              0.00012396..0.00012396  0.00012406..0.00012406  0.00011774..0.00011774  0.00011784..0.00011784  0.00013027..0.00013027
startup.settled                                   6.0764e-06..6.462e-06  5.0155e-06..6.0265e-06  5.0255e-06..6.0277e-06  5.6224e-06..6.6236e-06  5.509e-06..6.513e-06    5.7632e-06..6.7684e-06  5.6457e-06..6.6522e-06  6.3226e-06..7.3116e-06
startup.startup_late_reference_current_error_pct  0.16504                0.66445                 1.735                   0.55748                 0.78328                 0.27704                 0.52334                 1.7433
startup.startup_late_reference_settle_us          5.462                  5.0265                  5.0277                  5.6236                  5.513                   5.7684                  5.6522                  6.3116
startup.startup_late_reference_vcas_error_mv      0.003                  0.007                   0.005                   0.001                   0.006                   0.011                   0.009                   0.012
startup.startup_vcas_op_v                         1.435                  1.2885                  1.3018                  1.4217                  1.3243                  1.382                   1.2861                  1.449
startup.startup_with_supply_current_error_pct     0.17547                0.66938                 1.7416                  0.57058                 0.79562                 0.29592                 0.53979                 1.7816
startup.startup_with_supply_settle_us             6.0764                 5.0155                  5.0255                  5.6224                  5.509                   5.7632                  5.6457                  6.3226
startup.startup_with_supply_vcas_error_mv         0.002                  0.005                   0.004                   0.002                   0.004                   0.007                   0.005                   0.005
startup.vcas_end                                  1.435..1.435           1.2884..1.2884          1.3018..1.3018          1.4217..1.4217          1.3243..1.3243          1.382..1.382            1.2861..1.2861          1.4489..1.449
stress.cex_code                                   2                      4                       4                       3                       3                       3                       3                       2
stress.cex_code_at_end                            0                      0                       0                       0                       0                       0                       0                       0
stress.overstress_tank0_v                         0.017531               0.017453                0.017536                0.017096                0.017054                0.016194                0.016151                0.018543
stress.overstress_trimmed_v                       0.017604               0.017033                0.017084                0.016977                0.016879                0.016084                0.015992                0.01858
stress.tank_code                                  1                      3                       3                       2                       2                       2                       2                       1
tran.cex_code                                     2                      4                       4                       3                       3                       3                       3                       2
tran.cex_code_at_end                              0                      0                       0                       0                       0                       0                       0                       0
tran.core_current_error_n_pct                     0.18834                0.66839                 1.7391                  0.57602                 0.80055                 0.30391                 0.54808                 1.8136
tran.core_current_error_p_pct                     0.21869                0.69322                 1.7642                  0.60317                 0.82706                 0.33016                 0.57372                 1.843
tran.core_current_ma                              1.4155                 1.5746                  1.5914                  1.4965                  1.5011                  1.4175                  1.4222                  1.592
tran.core_current_signed_error_pct                0.21869                0.69322                 1.7642                  0.60317                 0.82706                 0.33016                 0.57372                 1.843
tran.headroom_m1_v                                0.33489                0.3403                  0.38123                 0.33744                 0.36281                 0.29754                 0.32325                 0.49043
tran.headroom_m3_v                                0.63504                0.54851                 0.86257                 0.77089                 0.73889                 0.58594                 0.55185                 0.80404
tran.iref_v                                       1.0503                 0.93373                 0.93283                 1.0373                  0.9357                  1.013                   0.91113                 0.98119
tran.reference_mw                                 0.19237                0.21263                 0.25988                 0.225                   0.225                   0.19237                 0.19237                 0.25988
tran.supply_mw                                    4.8101                 5.2905                  6.5676                  5.6623                  5.6754                  4.8208                  4.8335                  6.6127
tran.tank_code                                    1                      3                       3                       2                       2                       2                       2                       1
================================================  =====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================
