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

The benches run are sp, tran, stress, noise. Mismatch rows are left out (``--samples 0``), and
so are the rows of other benches (mu_dm, mu_cm, p1db, cex_code, tank_code, model_s11_fmin,
s11_mismatch, nf_mismatch). A row that binds at fewer corners, or a stretch row, is shown with
its value and gates nothing here.

Results
-------

These results come from ``python3 -m lna.crossings``, run on 2026-12-24 at commit 811b770. For
each corner it ran ``signoff sim crossings/lna.toml sp tran stress noise --corner CORNER
--samples 0 -j 2 --out build/crossings/CORNER``. The netlists, as ``signoff sim`` reports them:
Schematic of lna_bias, lna_tank_bank.

===============  ==============  ===========================  ========  ===============  ======================
Corner           Row             Figure                       Value     Limit            Result
===============  ==============  ===========================  ========  ===============  ======================
ss_cold_1v62     s11             sp.s11_band_db               -19.855   at most -10 dB   met
ss_cold_1v62     gain            sp.gain_db                   22.676    at least 10 dB   met
ss_cold_1v62     nf              noise.nf_db                  1.8451    at most 4.5 dB   met
ss_cold_1v62     power           tran.power_mw                4.822     at most 12 mW    met (binds at tt only)
ss_cold_1v62     function_tt     tran.gain_db                 22.67     at least 10 dB   met (binds at tt only)
ss_cold_1v62     function        tran.gain_db                 22.67     at least 10 dB   met
ss_cold_1v62     nf_stretch      noise.nf_db                  1.8451    at most 3 dB     met (stretch)
ss_cold_1v62     gain_stretch    sp.gain_db                   22.676    at least 15 dB   met (stretch)
ss_cold_1v62     overstress      stress.overstress_v          0.018063  at most 0.05 V   met
ss_cold_1v62     headroom        tran.headroom_v              0.27127   at least 0.15 V  met
ss_cold_1v62     cascode_margin  stress.cascode_margin_v      0.50856   at least 0.1 V   met
ss_cold_1v62     core_current    tran.core_current_error_pct  0.37949   at most 3 %      met
ff_hot_1v62      s11             sp.s11_band_db               -18.419   at most -10 dB   met
ff_hot_1v62      gain            sp.gain_db                   21.375    at least 10 dB   met
ff_hot_1v62      nf              noise.nf_db                  2.8146    at most 4.5 dB   met
ff_hot_1v62      power           tran.power_mw                5.2907    at most 12 mW    met (binds at tt only)
ff_hot_1v62      function_tt     tran.gain_db                 21.368    at least 10 dB   met (binds at tt only)
ff_hot_1v62      function        tran.gain_db                 21.368    at least 10 dB   met
ff_hot_1v62      nf_stretch      noise.nf_db                  2.8146    at most 3 dB     met (stretch)
ff_hot_1v62      gain_stretch    sp.gain_db                   21.375    at least 15 dB   met (stretch)
ff_hot_1v62      overstress      stress.overstress_v          0.01697   at most 0.05 V   met
ff_hot_1v62      headroom        tran.headroom_v              0.22557   at least 0.15 V  met
ff_hot_1v62      cascode_margin  stress.cascode_margin_v      0.54005   at least 0.1 V   met
ff_hot_1v62      core_current    tran.core_current_error_pct  0.54534   at most 3 %      met
ff_hot_1v98      s11             sp.s11_band_db               -18.714   at most -10 dB   met
ff_hot_1v98      gain            sp.gain_db                   21.541    at least 10 dB   met
ff_hot_1v98      nf              noise.nf_db                  2.7686    at most 4.5 dB   met
ff_hot_1v98      power           tran.power_mw                6.5158    at most 12 mW    met (binds at tt only)
ff_hot_1v98      function_tt     tran.gain_db                 21.534    at least 10 dB   met (binds at tt only)
ff_hot_1v98      function        tran.gain_db                 21.534    at least 10 dB   met
ff_hot_1v98      nf_stretch      noise.nf_db                  2.7686    at most 3 dB     met (stretch)
ff_hot_1v98      gain_stretch    sp.gain_db                   21.541    at least 15 dB   met (stretch)
ff_hot_1v98      overstress      stress.overstress_v          0.016997  at most 0.05 V   met
ff_hot_1v98      headroom        tran.headroom_v              0.24455   at least 0.15 V  met
ff_hot_1v98      cascode_margin  stress.cascode_margin_v      0.8826    at least 0.1 V   met
ff_hot_1v98      core_current    tran.core_current_error_pct  1.3439    at most 3 %      met
fs_27c_1v8       s11             sp.s11_band_db               -21.871   at most -10 dB   met
fs_27c_1v8       gain            sp.gain_db                   22.201    at least 10 dB   met
fs_27c_1v8       nf              noise.nf_db                  2.3489    at most 4.5 dB   met
fs_27c_1v8       power           tran.power_mw                5.6711    at most 12 mW    met (binds at tt only)
fs_27c_1v8       function_tt     tran.gain_db                 22.191    at least 10 dB   met (binds at tt only)
fs_27c_1v8       function        tran.gain_db                 22.191    at least 10 dB   met
fs_27c_1v8       nf_stretch      noise.nf_db                  2.3489    at most 3 dB     met (stretch)
fs_27c_1v8       gain_stretch    sp.gain_db                   22.201    at least 15 dB   met (stretch)
fs_27c_1v8       overstress      stress.overstress_v          0.017467  at most 0.05 V   met
fs_27c_1v8       headroom        tran.headroom_v              0.25673   at least 0.15 V  met
fs_27c_1v8       cascode_margin  stress.cascode_margin_v      0.69156   at least 0.1 V   met
fs_27c_1v8       core_current    tran.core_current_error_pct  0.68446   at most 3 %      met
sf_27c_1v8       s11             sp.s11_band_db               -19.66    at most -10 dB   met
sf_27c_1v8       gain            sp.gain_db                   22.401    at least 10 dB   met
sf_27c_1v8       nf              noise.nf_db                  2.2971    at most 4.5 dB   met
sf_27c_1v8       power           tran.power_mw                5.6862    at most 12 mW    met (binds at tt only)
sf_27c_1v8       function_tt     tran.gain_db                 22.39     at least 10 dB   met (binds at tt only)
sf_27c_1v8       function        tran.gain_db                 22.39     at least 10 dB   met
sf_27c_1v8       nf_stretch      noise.nf_db                  2.2971    at most 3 dB     met (stretch)
sf_27c_1v8       gain_stretch    sp.gain_db                   22.401    at least 15 dB   met (stretch)
sf_27c_1v8       overstress      stress.overstress_v          0.017469  at most 0.05 V   met
sf_27c_1v8       headroom        tran.headroom_v              0.25845   at least 0.15 V  met
sf_27c_1v8       cascode_margin  stress.cascode_margin_v      0.68532   at least 0.1 V   met
sf_27c_1v8       core_current    tran.core_current_error_pct  0.91454   at most 3 %      met
fs_hot_1v62      s11             sp.s11_band_db               -21.93    at most -10 dB   met
fs_hot_1v62      gain            sp.gain_db                   21.74     at least 10 dB   met
fs_hot_1v62      nf              noise.nf_db                  2.913     at most 4.5 dB   met
fs_hot_1v62      power           tran.power_mw                4.8294    at most 12 mW    met (binds at tt only)
fs_hot_1v62      function_tt     tran.gain_db                 21.726    at least 10 dB   met (binds at tt only)
fs_hot_1v62      function        tran.gain_db                 21.726    at least 10 dB   met
fs_hot_1v62      nf_stretch      noise.nf_db                  2.913     at most 3 dB     met (stretch)
fs_hot_1v62      gain_stretch    sp.gain_db                   21.74     at least 15 dB   met (stretch)
fs_hot_1v62      overstress      stress.overstress_v          0.016559  at most 0.05 V   met
fs_hot_1v62      headroom        tran.headroom_v              0.21836   at least 0.15 V  met
fs_hot_1v62      cascode_margin  stress.cascode_margin_v      0.52767   at least 0.1 V   met
fs_hot_1v62      core_current    tran.core_current_error_pct  0.41348   at most 3 %      met
sf_hot_1v62      s11             sp.s11_band_db               -19.957   at most -10 dB   met
sf_hot_1v62      gain            sp.gain_db                   21.977    at least 10 dB   met
sf_hot_1v62      nf              noise.nf_db                  2.8384    at most 4.5 dB   met
sf_hot_1v62      power           tran.power_mw                4.8426    at most 12 mW    met (binds at tt only)
sf_hot_1v62      function_tt     tran.gain_db                 21.961    at least 10 dB   met (binds at tt only)
sf_hot_1v62      function        tran.gain_db                 21.961    at least 10 dB   met
sf_hot_1v62      nf_stretch      noise.nf_db                  2.8384    at most 3 dB     met (stretch)
sf_hot_1v62      gain_stretch    sp.gain_db                   21.977    at least 15 dB   met (stretch)
sf_hot_1v62      overstress      stress.overstress_v          0.016593  at most 0.05 V   met
sf_hot_1v62      headroom        tran.headroom_v              0.22041   at least 0.15 V  met
sf_hot_1v62      cascode_margin  stress.cascode_margin_v      0.52154   at least 0.1 V   met
sf_hot_1v62      core_current    tran.core_current_error_pct  0.64277   at most 3 %      met
ss_hot_rc_low    s11             sp.s11_band_db               -17.543   at most -10 dB   met
ss_hot_rc_low    gain            sp.gain_db                   20.541    at least 10 dB   met
ss_hot_rc_low    nf              noise.nf_db                  3.193     at most 4.5 dB   met
ss_hot_rc_low    power           tran.power_mw                4.7696    at most 12 mW    met (binds at tt only)
ss_hot_rc_low    function_tt     tran.gain_db                 20.529    at least 10 dB   met (binds at tt only)
ss_hot_rc_low    function        tran.gain_db                 20.529    at least 10 dB   met
ss_hot_rc_low    nf_stretch      noise.nf_db                  3.193     at most 3 dB     missed (stretch)
ss_hot_rc_low    gain_stretch    sp.gain_db                   20.541    at least 15 dB   met (stretch)
ss_hot_rc_low    overstress      stress.overstress_v          0.016064  at most 0.05 V   met
ss_hot_rc_low    headroom        tran.headroom_v              0.15093   at least 0.15 V  met
ss_hot_rc_low    cascode_margin  stress.cascode_margin_v      0.65115   at least 0.1 V   met
ss_hot_rc_low    core_current    tran.core_current_error_pct  0.27531   at most 3 %      met
ff_cold_rc_high  s11             sp.s11_band_db               -16.89    at most -10 dB   met
ff_cold_rc_high  gain            sp.gain_db                   22.317    at least 10 dB   met
ff_cold_rc_high  nf              noise.nf_db                  1.7385    at most 4.5 dB   met
ff_cold_rc_high  power           tran.power_mw                6.6019    at most 12 mW    met (binds at tt only)
ff_cold_rc_high  function_tt     tran.gain_db                 22.312    at least 10 dB   met (binds at tt only)
ff_cold_rc_high  function        tran.gain_db                 22.312    at least 10 dB   met
ff_cold_rc_high  nf_stretch      noise.nf_db                  1.7385    at most 3 dB     met (stretch)
ff_cold_rc_high  gain_stretch    sp.gain_db                   22.317    at least 15 dB   met (stretch)
ff_cold_rc_high  overstress      stress.overstress_v          0.018048  at most 0.05 V   met
ff_cold_rc_high  headroom        tran.headroom_v              0.37927   at least 0.15 V  met
ff_cold_rc_high  cascode_margin  stress.cascode_margin_v      0.74134   at least 0.1 V   met
ff_cold_rc_high  core_current    tran.core_current_error_pct  1.5879    at most 3 %      met
===============  ==============  ===========================  ========  ===============  ======================

Findings
--------

Every binding row was met at every crossing.

Figures without a row
---------------------

The benches also print these figures, which no row judges. They are shown for reference.

===============================  ============  ===========  ===========  ==========  ==========  ===========  ===========  =============  ===============
Figure                           ss_cold_1v62  ff_hot_1v62  ff_hot_1v98  fs_27c_1v8  sf_27c_1v8  fs_hot_1v62  sf_hot_1v62  ss_hot_rc_low  ff_cold_rc_high
===============================  ============  ===========  ===========  ==========  ==========  ===========  ===========  =============  ===============
noise.cex_code                   2             5            5            3           3           3            3            5              3
noise.cex_code_at_end            0             0            0            0           0           0            0            0              0
noise.nf_gate_induced_share_pct  0.70632       0.69029      0.69694      0.69776     0.70757     0.66583      0.67766      0.63899        0.72997
noise.noise_sim_temp_k           233.15        358.15       358.15       300.15      300.15      358.15       358.15       358.15         233.15
noise.rgate_ohm                  5             5            5            5           5           5            5            5              5
noise.tank_code                  1             3            3            2           2           2            2            3              1
sp.cex_code                      2             5            5            3           3           3            3            5              3
sp.cex_code_at_end               0             0            0            0           0           0            0            0              0
sp.s11_worst_ghz                 2.4           2.48         2.48         2.4         2.4         2.4          2.4          2.48           2.48
sp.tank_code                     1             3            3            2           2           2            2            3              1
stress.cex_code                  2             5            5            3           3           3            3            5              3
stress.cex_code_at_end           0             0            0            0           0           0            0            0              0
stress.overstress_tank0_v        0.017909      0.01697      0.016997     0.017351    0.017343    0.016487     0.016508     0.016064       0.017789
stress.overstress_trimmed_v      0.018063      0.016935     0.01699      0.017467    0.017469    0.016559     0.016593     0.016003       0.018048
stress.tank_code                 1             3            3            2           2           2            2            3              1
tran.cex_code                    2             5            5            3           3           3            3            5              3
tran.cex_code_at_end             0             0            0            0           0           0            0            0              0
tran.core_current_error_n_pct    0.34995       0.52171      1.3201       0.65826     0.88913     0.38826      0.61828      0.25232        1.5594
tran.core_current_error_p_pct    0.37949       0.54534      1.3439       0.68446     0.91454     0.41348      0.64277      0.27531        1.5879
tran.core_current_ma             1.4126        1.5675       1.5799       1.4927      1.4973      1.4138       1.4182       1.4129         1.5819
tran.headroom_m1_v               0.27127       0.22557      0.24455      0.25673     0.25845     0.21836      0.22041      0.15093        0.37927
tran.headroom_m3_v               0.71199       0.71498      1.063        0.88136     0.88079     0.70052      0.70028      0.80085        0.95012
tran.iref_v                      1.4771        1.3375       1.3375       1.4569      1.3572      1.422        1.3221       1.3339         1.4869
tran.reference_mw                0.19237       0.21263      0.25988      0.225       0.225       0.19237      0.19237      0.19237        0.25988
tran.supply_mw                   4.6297        5.078        6.2559       5.4461      5.4612      4.637        4.6502       4.5772         6.3421
tran.tank_code                   1             3            3            2           2           2            2            3              1
===============================  ============  ===========  ===========  ==========  ==========  ===========  ===========  =============  ===============
