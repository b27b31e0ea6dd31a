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
ss_hot_rc_low    ss       1.62     85        low      low      iref_scale = 0.95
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

The benches run are sp, tran, stress, noise, startup. Mismatch rows are left out (``--samples
0``), and so are the rows of other benches (mu_dm, mu_cm, p1db, cex_code, tank_code,
model_s11_fmin, s11_mismatch, nf_mismatch). A row that binds at fewer corners, or a stretch row,
is shown with its value and gates nothing here.

Results
-------

These results come from ``python3 -m lna.crossings``, run on 2026-12-24 at commit 651d2fa. For
each corner it ran ``signoff sim crossings/lna.toml sp tran stress noise startup --corner CORNER
--samples 0 -j 2 --out build/crossings/CORNER``. The netlists, as ``signoff sim`` reports them:
Configured netlists.

===============  ==================  =================================  ========  ===============  ======================
Corner           Row                 Figure                             Value     Limit            Result
===============  ==================  =================================  ========  ===============  ======================
ss_cold_1v62     s11                 sp.s11_band_db                     -19.945   at most -10 dB   met
ss_cold_1v62     gain                sp.gain_db                         22.723    at least 10 dB   met
ss_cold_1v62     nf                  noise.nf_db                        1.8726    at most 4.5 dB   met
ss_cold_1v62     power               tran.power_mw                      5.0209    at most 12 mW    met (binds at tt only)
ss_cold_1v62     function_tt         tran.gain_db                       22.716    at least 10 dB   met (binds at tt only)
ss_cold_1v62     function            tran.gain_db                       22.716    at least 10 dB   met
ss_cold_1v62     nf_stretch          noise.nf_db                        1.8726    at most 3 dB     met (stretch)
ss_cold_1v62     gain_stretch        sp.gain_db                         22.723    at least 15 dB   met (stretch)
ss_cold_1v62     overstress          stress.overstress_v                0.018139  at most 0.05 V   met
ss_cold_1v62     headroom            tran.headroom_v                    0.26903   at least 0.15 V  met
ss_cold_1v62     cascode_margin      stress.cascode_margin_v            0.50789   at least 0.1 V   met
ss_cold_1v62     core_current        tran.core_current_error_pct        0.37562   at most 3 %      met
ss_cold_1v62     iref_compliance     tran.iref_compliance_v             0.56468   at least 0.4 V   met
ss_cold_1v62     vcas_source_margin  tran.vcas_source_margin_v          0.082387  at least 0.05 V  met
ss_cold_1v62     startup             startup.startup_current_error_pct  0.34268   at most 3 %      met
ss_cold_1v62     startup_vcas        startup.startup_vcas_error_mv      0.002     at most 10 mV    met
ff_hot_1v62      s11                 sp.s11_band_db                     -18.261   at most -10 dB   met
ff_hot_1v62      gain                sp.gain_db                         21.122    at least 10 dB   met
ff_hot_1v62      nf                  noise.nf_db                        2.8389    at most 4.5 dB   met
ff_hot_1v62      power               tran.power_mw                      5.5139    at most 12 mW    met (binds at tt only)
ff_hot_1v62      function_tt         tran.gain_db                       21.119    at least 10 dB   met (binds at tt only)
ff_hot_1v62      function            tran.gain_db                       21.119    at least 10 dB   met
ff_hot_1v62      nf_stretch          noise.nf_db                        2.8389    at most 3 dB     met (stretch)
ff_hot_1v62      gain_stretch        sp.gain_db                         21.122    at least 15 dB   met (stretch)
ff_hot_1v62      overstress          stress.overstress_v                0.017041  at most 0.05 V   met
ff_hot_1v62      headroom            tran.headroom_v                    0.24146   at least 0.15 V  met
ff_hot_1v62      cascode_margin      stress.cascode_margin_v            0.52944   at least 0.1 V   met
ff_hot_1v62      core_current        tran.core_current_error_pct        0.5341    at most 3 %      met
ff_hot_1v62      iref_compliance     tran.iref_compliance_v             0.67829   at least 0.4 V   met
ff_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v          0.17741   at least 0.05 V  met
ff_hot_1v62      startup             startup.startup_current_error_pct  0.51243   at most 3 %      met
ff_hot_1v62      startup_vcas        startup.startup_vcas_error_mv      0.006     at most 10 mV    met
ff_hot_1v98      s11                 sp.s11_band_db                     -18.533   at most -10 dB   met
ff_hot_1v98      gain                sp.gain_db                         21.308    at least 10 dB   met
ff_hot_1v98      nf                  noise.nf_db                        2.7877    at most 4.5 dB   met
ff_hot_1v98      power               tran.power_mw                      6.818     at most 12 mW    met (binds at tt only)
ff_hot_1v98      function_tt         tran.gain_db                       21.306    at least 10 dB   met (binds at tt only)
ff_hot_1v98      function            tran.gain_db                       21.306    at least 10 dB   met
ff_hot_1v98      nf_stretch          noise.nf_db                        2.7877    at most 3 dB     met (stretch)
ff_hot_1v98      gain_stretch        sp.gain_db                         21.308    at least 15 dB   met (stretch)
ff_hot_1v98      overstress          stress.overstress_v                0.017078  at most 0.05 V   met
ff_hot_1v98      headroom            tran.headroom_v                    0.2774    at least 0.15 V  met
ff_hot_1v98      cascode_margin      stress.cascode_margin_v            0.85526   at least 0.1 V   met
ff_hot_1v98      core_current        tran.core_current_error_pct        1.3163    at most 3 %      met
ff_hot_1v98      iref_compliance     tran.iref_compliance_v             1.0397    at least 0.4 V   met
ff_hot_1v98      vcas_source_margin  tran.vcas_source_margin_v          0.51879   at least 0.05 V  met
ff_hot_1v98      startup             startup.startup_current_error_pct  1.2936    at most 3 %      met
ff_hot_1v98      startup_vcas        startup.startup_vcas_error_mv      0.002     at most 10 mV    met
fs_27c_1v8       s11                 sp.s11_band_db                     -22.069   at most -10 dB   met
fs_27c_1v8       gain                sp.gain_db                         22.251    at least 10 dB   met
fs_27c_1v8       nf                  noise.nf_db                        2.3736    at most 4.5 dB   met
fs_27c_1v8       power               tran.power_mw                      5.9088    at most 12 mW    met (binds at tt only)
fs_27c_1v8       function_tt         tran.gain_db                       22.24     at least 10 dB   met (binds at tt only)
fs_27c_1v8       function            tran.gain_db                       22.24     at least 10 dB   met
fs_27c_1v8       nf_stretch          noise.nf_db                        2.3736    at most 3 dB     met (stretch)
fs_27c_1v8       gain_stretch        sp.gain_db                         22.251    at least 15 dB   met (stretch)
fs_27c_1v8       overstress          stress.overstress_v                0.017535  at most 0.05 V   met
fs_27c_1v8       headroom            tran.headroom_v                    0.27581   at least 0.15 V  met
fs_27c_1v8       cascode_margin      stress.cascode_margin_v            0.67067   at least 0.1 V   met
fs_27c_1v8       core_current        tran.core_current_error_pct        0.67342   at most 3 %      met
fs_27c_1v8       iref_compliance     tran.iref_compliance_v             0.75762   at least 0.4 V   met
fs_27c_1v8       vcas_source_margin  tran.vcas_source_margin_v          0.24515   at least 0.05 V  met
fs_27c_1v8       startup             startup.startup_current_error_pct  0.64265   at most 3 %      met
fs_27c_1v8       startup_vcas        startup.startup_vcas_error_mv      0.003     at most 10 mV    met
sf_27c_1v8       s11                 sp.s11_band_db                     -19.784   at most -10 dB   met
sf_27c_1v8       gain                sp.gain_db                         22.425    at least 10 dB   met
sf_27c_1v8       nf                  noise.nf_db                        2.3204    at most 4.5 dB   met
sf_27c_1v8       power               tran.power_mw                      5.9239    at most 12 mW    met (binds at tt only)
sf_27c_1v8       function_tt         tran.gain_db                       22.414    at least 10 dB   met (binds at tt only)
sf_27c_1v8       function            tran.gain_db                       22.414    at least 10 dB   met
sf_27c_1v8       nf_stretch          noise.nf_db                        2.3204    at most 3 dB     met (stretch)
sf_27c_1v8       gain_stretch        sp.gain_db                         22.425    at least 15 dB   met (stretch)
sf_27c_1v8       overstress          stress.overstress_v                0.017536  at most 0.05 V   met
sf_27c_1v8       headroom            tran.headroom_v                    0.2836    at least 0.15 V  met
sf_27c_1v8       cascode_margin      stress.cascode_margin_v            0.65931   at least 0.1 V   met
sf_27c_1v8       core_current        tran.core_current_error_pct        0.90009   at most 3 %      met
sf_27c_1v8       iref_compliance     tran.iref_compliance_v             0.85806   at least 0.4 V   met
sf_27c_1v8       vcas_source_margin  tran.vcas_source_margin_v          0.33782   at least 0.05 V  met
sf_27c_1v8       startup             startup.startup_current_error_pct  0.86992   at most 3 %      met
sf_27c_1v8       startup_vcas        startup.startup_vcas_error_mv      0.01      at most 10 mV    met
fs_hot_1v62      s11                 sp.s11_band_db                     -22.26    at most -10 dB   met
fs_hot_1v62      gain                sp.gain_db                         21.763    at least 10 dB   met
fs_hot_1v62      nf                  noise.nf_db                        2.9407    at most 4.5 dB   met
fs_hot_1v62      power               tran.power_mw                      5.0319    at most 12 mW    met (binds at tt only)
fs_hot_1v62      function_tt         tran.gain_db                       21.748    at least 10 dB   met (binds at tt only)
fs_hot_1v62      function            tran.gain_db                       21.748    at least 10 dB   met
fs_hot_1v62      nf_stretch          noise.nf_db                        2.9407    at most 3 dB     met (stretch)
fs_hot_1v62      gain_stretch        sp.gain_db                         21.763    at least 15 dB   met (stretch)
fs_hot_1v62      overstress          stress.overstress_v                0.016623  at most 0.05 V   met
fs_hot_1v62      headroom            tran.headroom_v                    0.23178   at least 0.15 V  met
fs_hot_1v62      cascode_margin      stress.cascode_margin_v            0.51263   at least 0.1 V   met
fs_hot_1v62      core_current        tran.core_current_error_pct        0.40404   at most 3 %      met
fs_hot_1v62      iref_compliance     tran.iref_compliance_v             0.6016    at least 0.4 V   met
fs_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v          0.097445  at least 0.05 V  met
fs_hot_1v62      startup             startup.startup_current_error_pct  0.37069   at most 3 %      met
fs_hot_1v62      startup_vcas        startup.startup_vcas_error_mv      0.005     at most 10 mV    met
sf_hot_1v62      s11                 sp.s11_band_db                     -20.187   at most -10 dB   met
sf_hot_1v62      gain                sp.gain_db                         21.98     at least 10 dB   met
sf_hot_1v62      nf                  noise.nf_db                        2.8632    at most 4.5 dB   met
sf_hot_1v62      power               tran.power_mw                      5.0452    at most 12 mW    met (binds at tt only)
sf_hot_1v62      function_tt         tran.gain_db                       21.965    at least 10 dB   met (binds at tt only)
sf_hot_1v62      function            tran.gain_db                       21.965    at least 10 dB   met
sf_hot_1v62      nf_stretch          noise.nf_db                        2.8632    at most 3 dB     met (stretch)
sf_hot_1v62      gain_stretch        sp.gain_db                         21.98     at least 15 dB   met (stretch)
sf_hot_1v62      overstress          stress.overstress_v                0.016651  at most 0.05 V   met
sf_hot_1v62      headroom            tran.headroom_v                    0.24198   at least 0.15 V  met
sf_hot_1v62      cascode_margin      stress.cascode_margin_v            0.49898   at least 0.1 V   met
sf_hot_1v62      core_current        tran.core_current_error_pct        0.62814   at most 3 %      met
sf_hot_1v62      iref_compliance     tran.iref_compliance_v             0.7025    at least 0.4 V   met
sf_hot_1v62      vcas_source_margin  tran.vcas_source_margin_v          0.18803   at least 0.05 V  met
sf_hot_1v62      startup             startup.startup_current_error_pct  0.59546   at most 3 %      met
sf_hot_1v62      startup_vcas        startup.startup_vcas_error_mv      0.008     at most 10 mV    met
ss_hot_rc_low    s11                 sp.s11_band_db                     -18.33    at most -10 dB   met
ss_hot_rc_low    gain                sp.gain_db                         20.937    at least 10 dB   met
ss_hot_rc_low    nf                  noise.nf_db                        3.0357    at most 4.5 dB   met
ss_hot_rc_low    power               tran.power_mw                      4.9694    at most 12 mW    met (binds at tt only)
ss_hot_rc_low    function_tt         tran.gain_db                       20.933    at least 10 dB   met (binds at tt only)
ss_hot_rc_low    function            tran.gain_db                       20.933    at least 10 dB   met
ss_hot_rc_low    nf_stretch          noise.nf_db                        3.0357    at most 3 dB     missed (stretch)
ss_hot_rc_low    gain_stretch        sp.gain_db                         20.937    at least 15 dB   met (stretch)
ss_hot_rc_low    overstress          stress.overstress_v                0.016751  at most 0.05 V   met
ss_hot_rc_low    headroom            tran.headroom_v                    0.15534   at least 0.15 V  met
ss_hot_rc_low    cascode_margin      stress.cascode_margin_v            0.64161   at least 0.1 V   met
ss_hot_rc_low    core_current        tran.core_current_error_pct        0.26394   at most 3 %      met
ss_hot_rc_low    iref_compliance     tran.iref_compliance_v             0.62124   at least 0.4 V   met
ss_hot_rc_low    vcas_source_margin  tran.vcas_source_margin_v          0.19517   at least 0.05 V  met
ss_hot_rc_low    startup             startup.startup_current_error_pct  0.24447   at most 3 %      met
ss_hot_rc_low    startup_vcas        startup.startup_vcas_error_mv      0.002     at most 10 mV    met
ff_cold_rc_high  s11                 sp.s11_band_db                     -16.765   at most -10 dB   met
ff_cold_rc_high  gain                sp.gain_db                         22.368    at least 10 dB   met
ff_cold_rc_high  nf                  noise.nf_db                        1.7575    at most 4.5 dB   met
ff_cold_rc_high  power               tran.power_mw                      6.882     at most 12 mW    met (binds at tt only)
ff_cold_rc_high  function_tt         tran.gain_db                       22.362    at least 10 dB   met (binds at tt only)
ff_cold_rc_high  function            tran.gain_db                       22.362    at least 10 dB   met
ff_cold_rc_high  nf_stretch          noise.nf_db                        1.7575    at most 3 dB     met (stretch)
ff_cold_rc_high  gain_stretch        sp.gain_db                         22.368    at least 15 dB   met (stretch)
ff_cold_rc_high  overstress          stress.overstress_v                0.018167  at most 0.05 V   met
ff_cold_rc_high  headroom            tran.headroom_v                    0.41772   at least 0.15 V  met
ff_cold_rc_high  cascode_margin      stress.cascode_margin_v            0.70025   at least 0.1 V   met
ff_cold_rc_high  core_current        tran.core_current_error_pct        1.5977    at most 3 %      met
ff_cold_rc_high  iref_compliance     tran.iref_compliance_v             0.99338   at least 0.4 V   met
ff_cold_rc_high  vcas_source_margin  tran.vcas_source_margin_v          0.38535   at least 0.05 V  met
ff_cold_rc_high  startup             startup.startup_current_error_pct  1.5413    at most 3 %      met
ff_cold_rc_high  startup_vcas        startup.startup_vcas_error_mv      0.019     at most 10 mV    met
===============  ==================  =================================  ========  ===============  ======================

Findings
--------

Every binding row was met at every crossing.

Figures without a row
---------------------

The benches also print these figures, which no row judges. They are shown for reference.

================================================  ======================  ======================  =====================  ======================  ======================  ======================  ======================  ======================  ======================
Figure                                            ss_cold_1v62            ff_hot_1v62             ff_hot_1v98            fs_27c_1v8              sf_27c_1v8              fs_hot_1v62             sf_hot_1v62             ss_hot_rc_low           ff_cold_rc_high
================================================  ======================  ======================  =====================  ======================  ======================  ======================  ======================  ======================  ======================
noise.cex_code                                    2                       5                       5                      3                       3                       3                       3                       4                       3
noise.cex_code_at_end                             0                       0                       0                      0                       0                       0                       0                       0                       0
noise.nf_gate_induced_share_pct                   0.70143                 0.68671                 0.69413                0.69393                 0.70391                 0.6621                  0.6743                  0.6571                  0.72657
noise.noise_nonfinite_terms                       0                       0                       0                      0                       0                       0                       0                       0                       0
noise.noise_sim_temp_k                            233.15                  358.15                  358.15                 300.15                  300.15                  358.15                  358.15                  358.15                  233.15
noise.rgate_ohm                                   5                       5                       5                      5                       5                       5                       5                       5                       5
noise.tank_code                                   1                       3                       3                      2                       2                       2                       2                       3                       1
sp.cex_code                                       2                       5                       5                      3                       3                       3                       3                       4                       3
sp.cex_code_at_end                                0                       0                       0                      0                       0                       0                       0                       0                       0
sp.received_db                                    16.667                  15.397                  15.6                   16.178                  16.431                  15.452                  15.738                  14.655                  16.828
sp.s11_worst_ghz                                  2.4                     2.48                    2.48                   2.4                     2.4                     2.4                     2.4                     2.4                     2.48
sp.tank_code                                      1                       3                       3                      2                       2                       2                       2                       3                       1
startup.core_n                                    0.001417..0.0014171     0.0015716..0.0015717    0.0015839..0.001584    0.0014968..0.0014971    0.0015015..0.0015017    0.0014178..0.001418     0.0014222..0.0014224    0.0014164..0.0014165    0.0015866..0.0015873
startup.core_p                                    0.001417..0.0014171     0.0015716..0.0015717    0.0015839..0.001584    0.0014968..0.0014971    0.0015015..0.0015017    0.0014178..0.001418     0.0014222..0.0014224    0.0014164..0.0014165    0.0015866..0.0015873
startup.reference                                 0.00011769..0.00011769  0.00013031..0.00013031  0.00013031             0.00012396              0.00012406              0.00011773..0.00011773  0.00011783              0.00011775..0.00011775  0.00013026
startup.settled                                   5.58e-06..6.0736e-06    5.0104e-06..6.0204e-06  5.0203e-06..6.022e-06  5.6162e-06..6.6157e-06  5.5035e-06..6.5039e-06  5.7575e-06..6.7584e-06  5.6383e-06..6.6387e-06  4.7587e-06..5.7636e-06  6.3234e-06..7.3109e-06
startup.startup_late_reference_current_error_pct  0.34268                 0.50681                 1.2886                 0.62853                 0.85743                 0.35196                 0.57912                 0.24235                 1.4997
startup.startup_late_reference_settle_us          4.58                    5.0204                  5.022                  5.6157                  5.5039                  5.7584                  5.6387                  4.7636                  6.3109
startup.startup_late_reference_vcas_error_mv      2.2204e-13              0.006                   0                      0.003                   0.01                    0.005                   0.008                   0.002                   0.019
startup.startup_vcas_op_v                         1.4755                  1.3561                  1.3745                 1.4794                  1.3866                  1.4382                  1.3475                  1.3402                  1.5308
startup.startup_with_supply_current_error_pct     0.3351                  0.51243                 1.2936                 0.64265                 0.86992                 0.37069                 0.59546                 0.24447                 1.5413
startup.startup_with_supply_settle_us             6.0736                  5.0104                  5.0203                 5.6162                  5.5035                  5.7575                  5.6383                  4.7587                  6.3235
startup.startup_with_supply_vcas_error_mv         0.002                   0.005                   0.002                  0                       0.007                   0.001                   0.004                   0.001                   0.01
startup.vcas_end                                  1.4755..1.4755          1.3561..1.3561          1.3745..1.3745         1.4794..1.4794          1.3866..1.3866          1.4382..1.4382          1.3475..1.3475          1.3402..1.3402          1.5307..1.5307
stress.cex_code                                   2                       5                       5                      3                       3                       3                       3                       4                       3
stress.cex_code_at_end                            0                       0                       0                      0                       0                       0                       0                       0                       0
stress.overstress_tank0_v                         0.018059                0.017041                0.017078               0.017451                0.017436                0.016578                0.016587                0.016751                0.017986
stress.overstress_trimmed_v                       0.018139                0.016985                0.017047               0.017535                0.017536                0.016623                0.016651                0.016688                0.018167
stress.tank_code                                  1                       3                       3                      2                       2                       2                       2                       3                       1
tran.cex_code                                     2                       5                       5                      3                       3                       3                       3                       4                       3
tran.cex_code_at_end                              0                       0                       0                      0                       0                       0                       0                       0                       0
tran.core_current_error_n_pct                     0.34627                 0.51042                 1.2924                 0.64724                 0.87467                 0.37884                 0.60366                 0.24129                 1.5694
tran.core_current_error_p_pct                     0.37562                 0.5341                  1.3163                 0.67342                 0.90009                 0.40404                 0.62814                 0.26394                 1.5977
tran.core_current_ma                              1.4177                  1.5721                  1.5843                 1.4975                  1.5021                  1.4185                  1.4229                  1.4167                  1.5881
tran.headroom_m1_v                                0.26903                 0.24146                 0.2774                 0.27581                 0.2836                  0.23178                 0.24198                 0.15534                 0.41772
tran.headroom_m3_v                                0.71231                 0.69821                 1.0296                 0.86067                 0.85414                 0.68542                 0.67716                 0.7945                  0.90973
tran.iref_v                                       1.055                   0.94138                 0.94                   1.0421                  0.94162                 1.0181                  0.9172                  0.99847                 0.98628
tran.reference_mw                                 0.19237                 0.21263                 0.25988                0.225                   0.225                   0.19237                 0.19237                 0.19237                 0.25988
tran.supply_mw                                    4.8285                  5.3013                  6.5582                 5.6838                  5.6989                  4.8395                  4.8529                  4.7771                  6.6221
tran.tank_code                                    1                       3                       3                      2                       2                       2                       2                       3                       1
================================================  ======================  ======================  =====================  ======================  ======================  ======================  ======================  ======================  ======================
