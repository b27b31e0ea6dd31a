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
tank_code, model_s11_fmin, s11_mismatch, nf_mismatch, vcas_source_margin_mismatch,
headroom_mismatch). A row that binds at fewer corners, or a stretch row, is shown with its value
and gates nothing here.

Results
-------

These results come from ``python3 -m lna.crossings``, run on 2026-12-25 at commit 960b1ab. For
each corner it ran ``signoff sim crossings/lna.toml sp tran stress noise startup power_down
--corner CORNER --samples 0 -j 2 --out build/crossings/CORNER``. The netlists, as ``signoff
sim`` reports them: Configured netlists.

===============  ==================  ===================================  =========  ===============  ======================
Corner           Row                 Figure                               Value      Limit            Result
===============  ==================  ===================================  =========  ===============  ======================
ss_cold_1v62     s11                 sp.s11_band_db                       -19.307    at most -10 dB   met
ss_cold_1v62     gain                sp.gain_db                           22.855     at least 10 dB   met
ss_cold_1v62     nf                  noise.nf_db                          1.8502     at most 4.5 dB   met
ss_cold_1v62     power               tran.power_mw                        5.0086     at most 12 mW    met (binds at tt only)
ss_cold_1v62     function_tt         tran.gain_db                         22.848     at least 10 dB   met (binds at tt only)
ss_cold_1v62     function            tran.gain_db                         22.848     at least 10 dB   met
ss_cold_1v62     nf_stretch          noise.nf_db                          1.8502     at most 3 dB     met (stretch)
ss_cold_1v62     gain_stretch        sp.gain_db                           22.855     at least 15 dB   met (stretch)
ss_cold_1v62     overstress          stress.overstress_v                  0.018322   at most 0.05 V   met
ss_cold_1v62     headroom            tran.headroom_v                      0.33469    at least 0.15 V  met
ss_cold_1v62     cascode_margin      stress.cascode_margin_v              0.42978    at least 0.1 V   met
ss_cold_1v62     core_current        tran.core_current_error_pct          0.35305    at most 3 %      met
ss_cold_1v62     iref_compliance     tran.iref_compliance_v               0.56913    at least 0.4 V   met
ss_cold_1v62     vcas_source_margin  tran.vcas_source_margin_v            0.1239     at least 0.05 V  met
ss_cold_1v62     startup             startup.startup_current_error_pct    0.3087     at most 3 %      met
ss_cold_1v62     startup_vcas        startup.startup_vcas_error_mv        0.001      at most 10 mV    met
ss_cold_1v62     off_current         power_down.off_current_ua            0.0034896  at most 1 uA     met
ss_cold_1v62     wakeup              power_down.wakeup_current_error_pct  0.2573     at most 3 %      met
ff_hot_1v62      s11                 sp.s11_band_db                       -18.249    at most -10 dB   met
ff_hot_1v62      gain                sp.gain_db                           21.207     at least 10 dB   met
ff_hot_1v62      nf                  noise.nf_db                          2.8073     at most 4.5 dB   met
ff_hot_1v62      power               tran.power_mw                        5.5105     at most 12 mW    met (binds at tt only)
ff_hot_1v62      function_tt         tran.gain_db                         21.204     at least 10 dB   met (binds at tt only)
ff_hot_1v62      function            tran.gain_db                         21.204     at least 10 dB   met
ff_hot_1v62      nf_stretch          noise.nf_db                          2.8073     at most 3 dB     met (stretch)
ff_hot_1v62      gain_stretch        sp.gain_db                           21.207     at least 15 dB   met (stretch)
ff_hot_1v62      overstress          stress.overstress_v                  0.017234   at most 0.05 V   met
ff_hot_1v62      headroom            tran.headroom_v                      0.34054    at least 0.15 V  met
ff_hot_1v62      cascode_margin      stress.cascode_margin_v              0.38647    at least 0.1 V   met
ff_hot_1v62      core_current        tran.core_current_error_pct          0.83935    at most 3 %      met
ff_hot_1v62      iref_compliance     tran.iref_compliance_v               0.6856     at least 0.4 V   met
ff_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.24735    at least 0.05 V  met
ff_hot_1v62      startup             startup.startup_current_error_pct    0.81569    at most 3 %      met
ff_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.004      at most 10 mV    met
ff_hot_1v62      off_current         power_down.off_current_ua            0.072006   at most 1 uA     met
ff_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.78427    at most 3 %      met
ff_hot_1v98      s11                 sp.s11_band_db                       -18.375    at most -10 dB   met
ff_hot_1v98      gain                sp.gain_db                           21.375     at least 10 dB   met
ff_hot_1v98      nf                  noise.nf_db                          2.7601     at most 4.5 dB   met
ff_hot_1v98      power               tran.power_mw                        6.8366     at most 12 mW    met (binds at tt only)
ff_hot_1v98      function_tt         tran.gain_db                         21.372     at least 10 dB   met (binds at tt only)
ff_hot_1v98      function            tran.gain_db                         21.372     at least 10 dB   met
ff_hot_1v98      nf_stretch          noise.nf_db                          2.7601     at most 3 dB     met (stretch)
ff_hot_1v98      gain_stretch        sp.gain_db                           21.375     at least 15 dB   met (stretch)
ff_hot_1v98      overstress          stress.overstress_v                  0.017306   at most 0.05 V   met
ff_hot_1v98      headroom            tran.headroom_v                      0.38146    at least 0.15 V  met
ff_hot_1v98      cascode_margin      stress.cascode_margin_v              0.69579    at least 0.1 V   met
ff_hot_1v98      core_current        tran.core_current_error_pct          1.9127     at most 3 %      met
ff_hot_1v98      iref_compliance     tran.iref_compliance_v               1.0465     at least 0.4 V   met
ff_hot_1v98      vcas_source_margin  tran.vcas_source_margin_v            0.59383    at least 0.05 V  met
ff_hot_1v98      startup             startup.startup_current_error_pct    1.889      at most 3 %      met
ff_hot_1v98      startup_vcas        startup.startup_vcas_error_mv        0.004      at most 10 mV    met
ff_hot_1v98      off_current         power_down.off_current_ua            0.098716   at most 1 uA     met
ff_hot_1v98      wakeup              power_down.wakeup_current_error_pct  1.8809     at most 3 %      met
fs_27c_1v8       s11                 sp.s11_band_db                       -21.323    at most -10 dB   met
fs_27c_1v8       gain                sp.gain_db                           22.364     at least 10 dB   met
fs_27c_1v8       nf                  noise.nf_db                          2.348      at most 4.5 dB   met
fs_27c_1v8       power               tran.power_mw                        5.8947     at most 12 mW    met (binds at tt only)
fs_27c_1v8       function_tt         tran.gain_db                         22.354     at least 10 dB   met (binds at tt only)
fs_27c_1v8       function            tran.gain_db                         22.354     at least 10 dB   met
fs_27c_1v8       nf_stretch          noise.nf_db                          2.348      at most 3 dB     met (stretch)
fs_27c_1v8       gain_stretch        sp.gain_db                           22.364     at least 15 dB   met (stretch)
fs_27c_1v8       overstress          stress.overstress_v                  0.017705   at most 0.05 V   met
fs_27c_1v8       headroom            tran.headroom_v                      0.33726    at least 0.15 V  met
fs_27c_1v8       cascode_margin      stress.cascode_margin_v              0.58151    at least 0.1 V   met
fs_27c_1v8       core_current        tran.core_current_error_pct          0.74053    at most 3 %      met
fs_27c_1v8       iref_compliance     tran.iref_compliance_v               0.76203    at least 0.4 V   met
fs_27c_1v8       vcas_source_margin  tran.vcas_source_margin_v            0.30445    at least 0.05 V  met
fs_27c_1v8       startup             startup.startup_current_error_pct    0.70906    at most 3 %      met
fs_27c_1v8       startup_vcas        startup.startup_vcas_error_mv        0.003      at most 10 mV    met
fs_27c_1v8       off_current         power_down.off_current_ua            0.016343   at most 1 uA     met
fs_27c_1v8       wakeup              power_down.wakeup_current_error_pct  0.67049    at most 3 %      met
sf_27c_1v8       s11                 sp.s11_band_db                       -19.282    at most -10 dB   met
sf_27c_1v8       gain                sp.gain_db                           22.512     at least 10 dB   met
sf_27c_1v8       nf                  noise.nf_db                          2.2978     at most 4.5 dB   met
sf_27c_1v8       power               tran.power_mw                        5.9079     at most 12 mW    met (binds at tt only)
sf_27c_1v8       function_tt         tran.gain_db                         22.502     at least 10 dB   met (binds at tt only)
sf_27c_1v8       function            tran.gain_db                         22.502     at least 10 dB   met
sf_27c_1v8       nf_stretch          noise.nf_db                          2.2978     at most 3 dB     met (stretch)
sf_27c_1v8       gain_stretch        sp.gain_db                           22.512     at least 15 dB   met (stretch)
sf_27c_1v8       overstress          stress.overstress_v                  0.017685   at most 0.05 V   met
sf_27c_1v8       headroom            tran.headroom_v                      0.36264    at least 0.15 V  met
sf_27c_1v8       cascode_margin      stress.cascode_margin_v              0.54492    at least 0.1 V   met
sf_27c_1v8       core_current        tran.core_current_error_pct          0.96585    at most 3 %      met
sf_27c_1v8       iref_compliance     tran.iref_compliance_v               0.86367    at least 0.4 V   met
sf_27c_1v8       vcas_source_margin  tran.vcas_source_margin_v            0.4018     at least 0.05 V  met
sf_27c_1v8       startup             startup.startup_current_error_pct    0.93469    at most 3 %      met
sf_27c_1v8       startup_vcas        startup.startup_vcas_error_mv        0.005      at most 10 mV    met
sf_27c_1v8       off_current         power_down.off_current_ua            0.002966   at most 1 uA     met
sf_27c_1v8       wakeup              power_down.wakeup_current_error_pct  0.88846    at most 3 %      met
fs_hot_1v62      s11                 sp.s11_band_db                       -21.744    at most -10 dB   met
fs_hot_1v62      gain                sp.gain_db                           21.892     at least 10 dB   met
fs_hot_1v62      nf                  noise.nf_db                          2.9091     at most 4.5 dB   met
fs_hot_1v62      power               tran.power_mw                        5.019      at most 12 mW    met (binds at tt only)
fs_hot_1v62      function_tt         tran.gain_db                         21.878     at least 10 dB   met (binds at tt only)
fs_hot_1v62      function            tran.gain_db                         21.878     at least 10 dB   met
fs_hot_1v62      nf_stretch          noise.nf_db                          2.9091     at most 3 dB     met (stretch)
fs_hot_1v62      gain_stretch        sp.gain_db                           21.892     at least 15 dB   met (stretch)
fs_hot_1v62      overstress          stress.overstress_v                  0.016767   at most 0.05 V   met
fs_hot_1v62      headroom            tran.headroom_v                      0.29733    at least 0.15 V  met
fs_hot_1v62      cascode_margin      stress.cascode_margin_v              0.41303    at least 0.1 V   met
fs_hot_1v62      core_current        tran.core_current_error_pct          0.45835    at most 3 %      met
fs_hot_1v62      iref_compliance     tran.iref_compliance_v               0.60641    at least 0.4 V   met
fs_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.15546    at least 0.05 V  met
fs_hot_1v62      startup             startup.startup_current_error_pct    0.42273    at most 3 %      met
fs_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.009      at most 10 mV    met
fs_hot_1v62      off_current         power_down.off_current_ua            0.038566   at most 1 uA     met
fs_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.38744    at most 3 %      met
sf_hot_1v62      s11                 sp.s11_band_db                       -19.85     at most -10 dB   met
sf_hot_1v62      gain                sp.gain_db                           22.076     at least 10 dB   met
sf_hot_1v62      nf                  noise.nf_db                          2.8366     at most 4.5 dB   met
sf_hot_1v62      power               tran.power_mw                        5.0318     at most 12 mW    met (binds at tt only)
sf_hot_1v62      function_tt         tran.gain_db                         22.062     at least 10 dB   met (binds at tt only)
sf_hot_1v62      function            tran.gain_db                         22.062     at least 10 dB   met
sf_hot_1v62      nf_stretch          noise.nf_db                          2.8366     at most 3 dB     met (stretch)
sf_hot_1v62      gain_stretch        sp.gain_db                           22.076     at least 15 dB   met (stretch)
sf_hot_1v62      overstress          stress.overstress_v                  0.016754   at most 0.05 V   met
sf_hot_1v62      headroom            tran.headroom_v                      0.32305    at least 0.15 V  met
sf_hot_1v62      cascode_margin      stress.cascode_margin_v              0.37384    at least 0.1 V   met
sf_hot_1v62      core_current        tran.core_current_error_pct          0.70341    at most 3 %      met
sf_hot_1v62      iref_compliance     tran.iref_compliance_v               0.70826    at least 0.4 V   met
sf_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v            0.25137    at least 0.05 V  met
sf_hot_1v62      startup             startup.startup_current_error_pct    0.6696     at most 3 %      met
sf_hot_1v62      startup_vcas        startup.startup_vcas_error_mv        0.01       at most 10 mV    met
sf_hot_1v62      off_current         power_down.off_current_ua            0.014736   at most 1 uA     met
sf_hot_1v62      wakeup              power_down.wakeup_current_error_pct  0.61747    at most 3 %      met
ff_cold_rc_high  s11                 sp.s11_band_db                       -16.758    at most -10 dB   met
ff_cold_rc_high  gain                sp.gain_db                           22.397     at least 10 dB   met
ff_cold_rc_high  nf                  noise.nf_db                          1.7376     at most 4.5 dB   met
ff_cold_rc_high  power               tran.power_mw                        6.8816     at most 12 mW    met (binds at tt only)
ff_cold_rc_high  function_tt         tran.gain_db                         22.392     at least 10 dB   met (binds at tt only)
ff_cold_rc_high  function            tran.gain_db                         22.392     at least 10 dB   met
ff_cold_rc_high  nf_stretch          noise.nf_db                          1.7376     at most 3 dB     met (stretch)
ff_cold_rc_high  gain_stretch        sp.gain_db                           22.397     at least 15 dB   met (stretch)
ff_cold_rc_high  overstress          stress.overstress_v                  0.018362   at most 0.05 V   met
ff_cold_rc_high  headroom            tran.headroom_v                      0.49075    at least 0.15 V  met
ff_cold_rc_high  cascode_margin      stress.cascode_margin_v              0.60276    at least 0.1 V   met
ff_cold_rc_high  core_current        tran.core_current_error_pct          1.9896     at most 3 %      met
ff_cold_rc_high  iref_compliance     tran.iref_compliance_v               0.99814    at least 0.4 V   met
ff_cold_rc_high  vcas_source_margin  tran.vcas_source_margin_v            0.46895    at least 0.05 V  met
ff_cold_rc_high  startup             startup.startup_current_error_pct    1.9325     at most 3 %      met
ff_cold_rc_high  startup_vcas        startup.startup_vcas_error_mv        0.014      at most 10 mV    met
ff_cold_rc_high  off_current         power_down.off_current_ua            0.0030786  at most 1 uA     met
ff_cold_rc_high  wakeup              power_down.wakeup_current_error_pct  1.8205     at most 3 %      met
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
noise.cex_code                                    2                      5                       5                       3                       3                       3                       3                       3
noise.cex_code_at_end                             0                      0                       0                       0                       0                       0                       0                       0
noise.nf_gate_induced_share_pct                   0.70569                0.69146                 0.6983                  0.69808                 0.70761                 0.66659                 0.67815                 0.73055
noise.noise_nonfinite_terms                       0                      0                       0                       0                       0                       0                       0                       0
noise.noise_sim_temp_k                            233.15                 358.15                  358.15                  300.15                  300.15                  358.15                  358.15                  233.15
noise.rgate_ohm                                   5                      5                       5                       5                       5                       5                       5                       5
noise.tank_code                                   1                      3                       3                       2                       2                       2                       2                       1
power_down.core_n                                 0.0014156              0.0015762               0.0015932               0.0014973               0.0015021               0.001418                0.0014228               0.0015914
power_down.core_p                                 0.0014156              0.0015762               0.0015932               0.0014973               0.0015021               0.001418                0.0014228               0.0015914
power_down.iref_off_v                             0.023617               0.030501                0.025417                0.026079                0.023758                0.033014                0.029495                0.017328
power_down.off_current_reference_off_ua           0.0034896              0.054803                0.098716                0.0020766               0.0011211               0.031385                0.0032349               0.0030786
power_down.off_current_reference_on_ua            0.0029286              0.072006                0.088879                0.016343                0.002966                0.038566                0.014736                0.0030513
power_down.pin_off                                0.023617               0.030501                0.025417                0.02608                 0.023758                0.033014                0.029495                0.017328
power_down.reference                              0.00011767             0.00013033              0.00013031              0.00012395              0.00012407              0.00011771              0.00011784              0.00013024
power_down.settled                                1.199e-05              1.0954e-05              1.0963e-05              1.1541e-05              1.1433e-05              1.1672e-05              1.1557e-05              1.22e-05
power_down.supply_off                             -3.4896e-09            -5.4803e-08             -9.8716e-08             -2.0766e-09             1.1211e-09              -3.1385e-08             -3.2349e-09             -3.0786e-09
power_down.supply_on                              2.9286e-09             -7.2006e-08             -8.8879e-08             1.6343e-08              -2.966e-09              -3.8566e-08             1.4736e-08              -3.0513e-09
power_down.wakeup_settle_us                       5.9898                 4.9536                  4.963                   5.5408                  5.4334                  5.6719                  5.5575                  6.2001
sp.cex_code                                       2                      5                       5                       3                       3                       3                       3                       3
sp.cex_code_at_end                                0                      0                       0                       0                       0                       0                       0                       0
sp.received_db                                    16.83                  15.513                  15.694                  16.322                  16.561                  15.616                  15.882                  16.895
sp.s11_worst_ghz                                  2.4                    2.48                    2.48                    2.4                     2.4                     2.4                     2.4                     2.48
sp.tank_code                                      1                      3                       3                       2                       2                       2                       2                       1
startup.core_n                                    0.0014166..0.0014167   0.0015765..0.0015766    0.0015933..0.0015933    0.0014979..0.0014981    0.0015025..0.0015027    0.0014186..0.0014188    0.0014233..0.0014235    0.0015928..0.0015934
startup.core_p                                    0.0014166..0.0014167   0.0015765..0.0015766    0.0015933..0.0015933    0.0014979..0.0014981    0.0015025..0.0015027    0.0014186..0.0014188    0.0014233..0.0014235    0.0015928..0.0015934
startup.reference                                 0.0001177..0.0001177   0.00013032..0.00013032  0.00013032..0.00013032  0.00012396              0.00012406..0.00012406  0.00011774..0.00011774  0.00011784..0.00011784  0.00013027..0.00013027
startup.settled                                   6.0773e-06..6.477e-06  5.0179e-06..6.028e-06   5.0263e-06..6.0292e-06  5.6235e-06..6.6247e-06  5.511e-06..6.514e-06    5.7642e-06..6.7696e-06  5.647e-06..6.6531e-06   6.3259e-06..7.313e-06
startup.startup_late_reference_current_error_pct  0.29858                0.81113                 1.884                   0.69474                 0.92226                 0.40507                 0.65295                 1.8909
startup.startup_late_reference_settle_us          5.477                  5.028                   5.0292                  5.6247                  5.5141                  5.7696                  5.6531                  6.313
startup.startup_late_reference_vcas_error_mv      0.001                  0.003                   0.003                   0.003                   0.005                   0.009                   0.01                    0.014
startup.startup_vcas_op_v                         1.4352                 1.2888                  1.3021                  1.422                   1.3246                  1.3823                  1.2864                  1.4493
startup.startup_with_supply_current_error_pct     0.3087                 0.81569                 1.889                   0.70906                 0.93469                 0.42273                 0.6696                  1.9325
startup.startup_with_supply_settle_us             6.0773                 5.0179                  5.0263                  5.6235                  5.511                   5.7642                  5.647                   6.3259
startup.startup_with_supply_vcas_error_mv         0.001                  0.004                   0.004                   0                       0.002                   0.005                   0.006                   0.006
startup.vcas_end                                  1.4352..1.4352         1.2888..1.2888          1.3021..1.3021          1.422..1.422            1.3246..1.3246          1.3823..1.3823          1.2863..1.2863          1.4493..1.4493
stress.cex_code                                   2                      5                       5                       3                       3                       3                       3                       3
stress.cex_code_at_end                            0                      0                       0                       0                       0                       0                       0                       0
stress.overstress_tank0_v                         0.018214               0.017234                0.017306                0.017622                0.017591                0.016701                0.016675                0.018187
stress.overstress_trimmed_v                       0.018322               0.017109                0.017178                0.017705                0.017685                0.016767                0.016754                0.018362
stress.tank_code                                  1                      3                       3                       2                       2                       2                       2                       1
tran.cex_code                                     2                      5                       5                       3                       3                       3                       3                       3
tran.cex_code_at_end                              0                      0                       0                       0                       0                       0                       0                       0
tran.core_current_error_n_pct                     0.32329                0.81525                 1.8883                  0.71399                 0.94007                 0.4327                  0.6785                  1.961
tran.core_current_error_p_pct                     0.35305                0.83935                 1.9127                  0.74053                 0.96585                 0.45835                 0.70341                 1.9896
tran.core_current_ma                              1.4174                 1.5769                  1.5937                  1.4986                  1.5031                  1.4193                  1.424                   1.5943
tran.core_current_signed_error_pct                0.35305                0.83935                 1.9127                  0.74053                 0.96585                 0.45835                 0.70341                 1.9896
tran.headroom_m1_v                                0.33469                0.34054                 0.38146                 0.33726                 0.36264                 0.29733                 0.32305                 0.49075
tran.headroom_m3_v                                0.63411                0.54838                 0.86244                 0.76994                 0.73794                 0.58505                 0.55096                 0.8041
tran.iref_v                                       1.0506                 0.93407                 0.93317                 1.0376                  0.93602                 1.0133                  0.91144                 0.98152
tran.reference_mw                                 0.19237                0.21263                 0.25988                 0.225                   0.225                   0.19237                 0.19237                 0.25988
tran.supply_mw                                    4.8162                 5.2979                  6.5767                  5.6697                  5.6829                  4.8266                  4.8394                  6.6217
tran.tank_code                                    1                      3                       3                       2                       2                       2                       2                       1
================================================  =====================  ======================  ======================  ======================  ======================  ======================  ======================  ======================
