Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked concrete
cases by hand on small-signal models. The table keeps each finding, its fix and the test or run that
now covers it. Findings DR1 to DR11 come from the first review of the plan. R2-1 comes from a second
review of the plan, which was also done by reading alone.

The runs named below are ``signoff sim signoff/lna.toml BENCH --corner CORNER`` on the schematic,
made on 2026-12-24, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Sized from the bare PCSNIM equations, the gate node also carries the 60 fF pad and the Miller
       capacitance of Cgd, so Zin at 2.44 GHz is far from 50 ohm and the S11 minimum falls near
       2.13 GHz, out of reach of the bank. With the device numbers of ``lna.sizing`` the bare network
       gives 32.7 + j82.8 ohm.
     - high
     - ``lna/sizing.py`` absorbs the pad, the wire-load estimate, Cgb, the Miller capacitance and the
       DC block: Ls 1.60 nH and L_G 13.3 nH in place of 0.86 nH and 18.7 nH.
     - ``tests/test_sizing.py`` (Zin = 50 + j0 ohm with the shunt, failure with the pad left out,
       twofold error in gm or Ct caught). ``sp`` at tt picks C_ex code 4.
   * - DR2
     - A model Zin without Cgd puts its S11 minimum 2.7 to 4.2% above the transistors' and its code
       2 to 3 LSB off.
     - high
     - ``lna/model.py`` takes the core's gate, source and output admittance matrix from a block
       simulation of the extracted core, so Cgd, its Miller gain and the source branch's gm are in
       it, and composes it with the board, the banks and Ls by nodal analysis.
     - ``trim`` in ``signoff run signoff/lna.toml`` at commit d473218: S11 minimum within 0.48%,
       0.48% and 0.45% of the transistors' (worst of the eight C_ex codes) at tt, ss_hot and
       ff_cold, codes 0 LSB off. ``tests/test_model.py`` holds the model to an ngspice run of a
       linear network with Cgd.
   * - DR3
     - Extraction only adds capacitance, so a bank centred on the bare schematic lands on code 0 at
       ss_hot after extraction.
     - high
     - The schematic carries wire-load estimates and the bank is centred on them. The step was
       widened to 7.5% of Ct after the first corner runs (see the failure notes).
     - ``sp`` at every corner prints the codes and ``cex_code_at_end``. On the extracted blocks the
       codes are 3, 2 and 5 at tt, ss_hot and ff_cold, after the re-centring of R4-3.
   * - DR4
     - Tank switch nodes held at vss follow the output swing, so an off switch conducts from about
       -23 dBm and P1dB fails at codes that leave a unit off.
     - high
     - One inverter per bit drives the hold resistors to the complement of the bit, so an off switch
       sits at vdd.
     - ``p1db`` at every corner (-12.2, -15.0 and -12.4 dBm). One-off ``p1db`` runs at each tank
       code, held by an environment setting that has since been removed, at tt, ff_cold and ff_cold
       at 85 C and 1.62 V gave -11.5 to -14.3 dBm over all twelve runs. The hold was later moved
       to vdd/2 (R3-1).
   * - DR5
     - Both sides share the vss bond, so in common mode the 2 nH supply loop resonates near 0.8 GHz
       and mu_cm falls to 0.78 to 0.97.
     - high
     - R_cm of 25 ohm from the Ls common node to vss, copied in the replica, and a decoupling
       capacitor damped by its own resistor. The damping had to be raised from 2.4 to 9.6 ohm (see
       the failure notes).
     - ``stab`` at tt and ff_cold: common-mode feedback ratio 0.35 and 0.36, under the 0.5 budget.
   * - DR6
     - Every tank capacitor sits across the outputs, so in common mode each side resonates at 7 to
       10 GHz with a Q of 30 to 40, in a dip that a coarse sweep can step over.
     - medium
     - R_tcm of 30 ohm from the tank's common node to vdd, and 200 points per decade.
     - ``stab`` checks its own density. At tt and ff_cold the 200-point sweep, read again at every
       tenth point, gave mu_cm within 0.002 of the fine sweep (1.424 and 1.426 at tt).
   * - DR7
     - A mu margin of 1.2 cannot be met, because mu is at most 1/abs(S22), which is near 1 at 10 GHz.
     - medium
     - The budget is a feedback ratio of 0.5 or less; the rows stay at mu above 1.
     - ``stab`` prints mu, the feedback ratio and the frequency of each. ``tests/test_measure.py``
       checks the unilateral case (abs(S22) = 0.9 reads 1.111).
   * - DR8
     - A planted 5 kohm bias resistor adds too little noise to fail the noise row, so the fault check
       would fail.
     - medium
     - The planted slip is the gate-feed resistor to ``inp`` with its w and l swapped.
     - ``fault_bias_resistor`` in ``signoff/lna.toml``. On the schematic the patched copy read NF
       3.76 dB at tt and 4.58 dB at ss_hot, which fails the noise row by 0.08 dB. With both blocks
       extracted it reads 3.50, 4.36 and 2.64 dB at tt, ss_hot and ff_cold, inside the row, while
       S11 reads -7.7, -8.6 and -6.9 dB (the 2 pF replica filter a few ohms from the gate). The
       fault is therefore aimed at the S11 row (``fails = "spec:s11"``), which it fails at every
       corner; no run shows it failing the noise row.
   * - DR9
     - Swapping bank units 1 and 4 only reorders the codes, so a model fed each code's measured
       capacitance predicts the same reordered code.
     - medium
     - The model holds the bank to its design weights, Y(code) = Y(0) + code (Y(7) - Y(0))/7.
     - ``fault_cex_units_swapped`` (units swapped in the schematic and the layout script, rebuilt
       by ``make layout``), caught by ``cex_code`` at tt in the same run: the transistors trim to
       code 6 and the model stays on 3. ``tests/test_model.py`` checks a swapped linear bank.
   * - DR10
     - The gain budget 2 gm Q_in Rp overstated the gate gain and put 0.5 to 0.64 V per side on the
       output at -22 dBm.
     - medium
     - Gain is set by simulation, 20 to 24 dB at tt and 27 dB or less at ff_cold.
     - ``sp``: 21.4 dB at tt, 21.9 dB at ff_cold. ``p1db`` prints the output swing per side at
       -22 dBm: 0.25 V peak at ff_cold.
   * - DR11
     - A gate-resistance budget of 2 ohm cannot be met with 2 um fingers.
     - low
     - Budget of 5 ohm or less. ``lna.sizing`` estimates 3.8 ohm for 24 fingers with two poly
       contacts at each finger end.
     - ``noise`` carries 5 ohm in series with each gate and prints ``rgate_ohm``.
   * - R2-1
     - Each drawn block is to be extracted in its own configuration, while the amplifier rows read
       the schematic cells, so no run holds the rows with both layouts extracted. Two layouts that
       each add 25 fF beyond the wire estimate would move S11 out of its window at ss_hot with no
       run failing.
     - high
     - Once both blocks are drawn, both get their layout keys in ``signoff/lna.toml``, so every
       locked row but ``p1db`` runs with both extracted netlists together, and a schematic run stays
       for the bank fault.
     - Both blocks carry their layout keys in ``signoff/lna.toml``, so every row runs on both
       extracted netlists together. The bias fault runs on the schematic bias block.

Review of the first landed circuit and of the layout plan
---------------------------------------------------------

The first landed circuit was reviewed from its netlists and waveforms and rerun at six more
corners (R3-1 to R3-6). The plan for the layout stage was then reviewed by hand arithmetic
(R4-1 to R4-5). The "before" figures below come from the landed circuit (commit 53eae6f) with the
present ``stress`` and ``tran`` decks copied in, on the schematic. The "after" figures come from
``signoff run signoff/lna.toml`` in CI at commit 811b770, with both drawn blocks extracted, unless
a row says otherwise. All were made on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3-1
     - An off tank switch had its gate at 0 V and its nodes held at vdd, and the nodes followed the
       output swing. At -22 dBm the largest terminal-pair voltage of any MOS exceeded the supply by
       0.189 V at tt, 0.167 V at ss_hot and 0.160 V at ff_cold, past the 1.95 V to which the
       kit's 1.8 V models are valid.
     - high
     - Each bit's inverter drives a decoupled res_high_po divider that holds the off switch's nodes
       near vdd/2, and at vss when the bit is high.
     - Own row ``overstress`` (``stress.overstress_v`` at most 0.05 V, at tank code 0 and after
       trim): +0.017, +0.017 and +0.018 V at tt, ss_hot and ff_cold, set by the on C_ex switches,
       whose gates follow the channel through their feed resistors (+0.006 to +0.009 V on the
       repaired schematic before those resistors).
   * - R3-2
     - The ``iref`` pin's voltage, and so the compliance that the receiver's reference needs, was
       stated nowhere.
     - medium
     - ``tran`` prints ``iref_v``, and the README's port table gives its range.
     - ``tran`` at every corner: 1.407, 1.459 and 1.349 V at tt, ss_hot and ff_cold, up from 0.98,
       1.02 and 0.95 V, because the level shift of R3-3 now sits between the pin and the replica.
       At ss_hot this leaves the receiver's reference 0.16 V of compliance, and 0.14 V at ss,
       -40 C and 1.62 V in the crossings run.
   * - R3-3
     - M1 kept 0.114 V of Vds over Vdsat at ss_hot (0.095 V in the review's run at 1.62 V), while
       its comment claimed 0.18 V.
     - medium
     - vcas is taken from the ``iref`` pin, which sits a res_high_po level shift above the replica
       gate, so M1's Vds follows its Vgs. The comment now says what the circuit does.
     - Own row ``headroom`` (``tran.headroom_v`` at least 0.15 V, from bench-side sensing devices):
       0.258, 0.235 and 0.282 V, against 0.305, 0.114 and 0.505 V before. Own row
       ``cascode_margin`` (M3 at the -22 dBm output peak, at least 0.1 V): 0.689, 0.441 and
       0.948 V. The crossings run reads 0.151 V at its worst (``doc/crossings.rst``).
   * - R3-4
     - R_cm's short units were mostly head resistance while the replica's resistor was one long
       strip, so their ratio moved from 23.3 to 24.9 over temperature and the core current drifted.
     - low
     - R_cm is four res_high_po units of 5.73 x 0.51 um in parallel, and the replica's source is six
       of the same unit in series; the comments now say so.
     - Own row ``core_current`` (at most 3% from 12 times the pin current): 0.80, 0.42 and 1.47%,
       against 0.67, 1.53 and 2.75% before. The crossings run adds ss at -40 C (0.38%).
   * - R3-5
     - The induced gate noise uses tt's conductance at every corner and sits before the C_ex node,
       about 0.1 dB pessimistic.
     - low
     - Kept on the safe side (3.49 mS, above the 3.38 mS that ``lna.sizing`` now gives at tt).
     - The review's second NF method, run outside CI. ``doc/datasheet.rst`` states the estimate
       and its pessimism.
   * - R3-6
     - The tank switches and the replica carried drain and source perimeters of a single stripe,
       which underestimated the tank bank's junction capacitance by several fF per node.
     - low
     - Every schematic MOS has the area and perimeter of its finger count.
     - ``test_every_mos_has_junction_areas`` in ``tests/test_cells.py``. Tank code and gain before
       and after the change alone: 2 and 21.438 to 21.436 dB at tt, 1 and 21.197 to 21.189 dB at
       ss_hot, 3 and 21.936 dB at ff_cold, on the schematic.
   * - R4-1
     - Once the layout keys are set, the core's devices are renumbered, so an ``@m`` probe of the
       core in ``tran`` would void the run and every row that it carries.
     - high
     - ``headroom_v`` comes from one-finger sensing devices outside the IP whose terminals copy the
       core's node voltages (``benches/sensor.inc``); the core current from the Ls branch currents;
       ``overstress_v`` from net voltages.
     - ``tran`` and ``stress`` at every corner on the extracted netlists.
   * - R4-2
     - With the layout keys, ``p1db`` runs on the extracted netlists while the row reads "from a
       schematic transient", and a bank fault that patches the schematic alone never reaches the
       simulation.
     - medium
     - ``p1db`` runs on the extracted netlists, a stricter case, and the README gives its schematic
       figure beside it. Layout faults patch the layout script and are rebuilt by ``make layout``.
     - ``p1db`` at every corner; ``fault_cex_missing_via``.
   * - R4-3
     - Drawing removes the gate and source wire-load estimates, which could push ff_cold's C_ex code
       to 7.
     - medium
     - The estimates of the routes between blocks stay in ``cells/lna.spice``, and the fixed MIM is
       re-sized after the first extraction.
     - ``sp`` at every corner on the extracted netlists, with its end-code flag. The first
       extraction trimmed to codes 1, 0 and 3, so the step was widened to about 19 fF and the
       fixed MIM shrunk (see the failure notes). The codes are now 3, 2 and 5, and 2 to 5 over the
       crossings.
   * - R4-4
     - The replica missed Ls's DC drop, and its cascode fell to about 0.04 V over Vdsat at the
       lowest ``iref`` voltage with vcas at 0.85 vdd.
     - medium
     - Four more units in parallel in the replica's source copy Ls's 3.7 mV. The replica's cascode
       has Vds of its own Vgs less the level shift, whatever the supply.
     - Own rows ``core_current`` and ``headroom``; the crossings run adds ff at 85 C and 1.98 V
       (1.34% and 0.245 V). A one-off operating point put the replica's cascode 0.35 V or more over
       Vdsat at tt, ss_hot, ff_cold, ff_cold with high resistors and ff at 85 C and 1.98 V.
   * - R4-5
     - R_tcm of 30 ohm held the outputs 0.095 V below vdd, so the output peak at -22 dBm passed the
       supply and put M4's drain-to-body voltage 0.16 V over it at ff_cold.
     - low
     - R_tcm of about 100 ohm (res_generic_po 5 x 10.3 um) in the common-mode path only sets the
       outputs about 0.3 V below vdd. The stress figure takes every pair of gate, drain, source and
       body.
     - Own row ``overstress``; ``stab`` at every corner (mu_cm 1.217, 1.180 and 1.184). The
       common-mode feedback ratio reaches 0.67 at 10 GHz, over its 0.5 budget (see the failure
       notes).
