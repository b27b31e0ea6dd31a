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
       3.76 dB at tt and 4.58 dB at ss_hot, which fails the noise row by 0.08 dB. With the core
       and banks extracted it read 3.50, 4.36 and 2.64 dB, inside the row, and S11 -7.7, -8.6 and
       -6.9 dB, so the fault was aimed at the S11 row. Once the bias block was drawn the swap could
       not be drawn (R5-5); the fault now draws both gate feeds 0.51 um long, reads NF 4.15, 4.86
       and 3.44 dB on the four extracted blocks (run at commit 1d2a51f), and is aimed at the noise
       row again (``fails = "spec:nf"``), which it fails at ss_hot.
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

Review of the signed-off amplifier and of the plan for the last two stages
--------------------------------------------------------------------------

The signed-off amplifier (commit 94857a8) was rerun in a clean clone, tried as a new user would,
and run outside CI: the model's trim at eight more corners, overstress over every terminal pair,
noise figure by a second method, stability with the ports at the IP's pins, and every C_ex code
held at each corner. Two further reviewers then read the plan for drawing the bias block and the
tank bank (R5) and for the whole IP as one macro (R6), working by hand arithmetic on the netlists
and the stored run. R5-2 to R5-4 concern a power-up calibration by received level that was in a
first plan and was dropped, so nothing was built for them. R6-1, R6-2 and R6-5 concern the macro,
and their rows give the macro's run at commit fd2bcf9.

The "after" figures come from ``signoff run signoff/lna.toml`` at commit 1d2a51f, with all four
blocks drawn and extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R5-1
     - For a fixed available tone the output falls 0.1 to 0.9 dB a code from C_ex code 0 to 7 at
       every corner, so the highest received level is always code 0, whose worst S11 in the band
       is -4.6 to -6.5 dB. The datasheet told the reader to confirm the C_ex code by the highest
       received level.
     - high
     - The datasheet's trimming section sets the C_ex code at production test from a reflection
       measurement over the codes that the model's map allows, keeps it in the receiver's fuses,
       confirms only the tank code by received level, and says why a detector of the received level
       cannot find the C_ex code.
     - The datasheet's table of received level and worst S11 against C_ex code at each corner,
       from ``make received`` (held-code ``sp`` runs) at commit e37776b.
   * - R5-2
     - (first plan) A detector's converter of 512 counts reads full scale at every code within
       3.9 dB of the peak.
     - high
     - None: the calibration by received level was dropped (R5-1) and never built.
     - Nothing to cover.
   * - R5-3
     - (first plan) 0.1 dB of tone at -34 dBm is under the detector's noise between two readings,
       and ngspice devices make no noise in transient.
     - medium
     - None: the calibration was dropped and never built.
     - Nothing to cover.
   * - R5-4
     - (first plan) A calibration in transient would take about 42 hours of CPU a corner.
     - medium
     - None: the calibration was dropped and never built.
     - Nothing to cover.
   * - R5-5
     - Once the bias block is drawn, a fault that patches its schematic alone changes nothing that
       is simulated, and the planted w and l swap is shorter than Magic's rules allow.
     - medium
     - The fault patches ``layout/lna_bias.tcl`` and ``cells/lna_bias.spice`` together, is rebuilt
       by ``make layout``, and draws both gate feeds 0.51 um long (R_cm's unit length, the shortest
       that the rules pass) in place of 100 um.
     - ``fault_bias_resistor`` in ``signoff/lna.toml`` (``fails = "spec:nf"``): in the run
       the patched copy reads NF 4.15, 4.86 and 3.44 dB at tt, ss_hot and ff_cold and fails the
       noise row at ss_hot. A first slip of 1 um failed only the stretch row, which gates
       nothing (``doc/failures.rst``).
   * - R5-6
     - The level shift sat in series with ``iref``, so the pin stood at vcas, 1.32 to 1.49 V,
       and a reference source kept 0.14 V at 1.62 V.
     - medium
     - vcas has a branch of its own: a cascoded copy of half the reference, a mirror of two long
       PMOS, a level-shift resistor and a replica diode. The pin is the replica's gate.
     - Own row ``iref_compliance`` (0.4 V or more): 0.808, 0.606 and 1.008 V at tt, ss_hot
       and ff_cold, and 0.565 V or more over the crossings (``doc/crossings.rst``, commit
       651d2fa). ``iref_v`` is 0.99, 1.01 and 0.97 V at the sign-off corners and 0.92 to 1.06 V
       over the crossings.
   * - R5-7
     - Printed commands failed in a fresh shell, a held code was overridden by the search, and bad
       inputs gave wrong figures with no error.
     - medium
     - Posts and the trim command call ``build/venv/bin/python``. A held code skips its search and
       is checked against its range. The model, the block files, the ``sp`` table, the ``p1db``
       files, the Makefile and ``lna.sizing`` each stop on a bad input with an error that names it.
     - ``tests/test_trim_search.py``, ``tests/test_model.py``, ``tests/test_figures.py``,
       ``tests/test_sizing.py`` and ``tests/test_makefile.py``; held-code ``sp`` runs at tt at
       commit 651d2fa (C_ex code 5 runs at 5 and prints ``cex_code=5``; C_ex code 9 and tank code
       4 stop with an error that names the code and its range).
   * - R5-8
     - At -40 C the on C_ex switches give NaN channel noise, which ``.noise`` leaves out of its
       total without a word.
     - low
     - The noise bench and the trim bench count the terms that are not finite and name their
       devices in their logs. The README and datasheet say what is left out and what -39 C gives.
     - ``noise`` at ff_cold: 20 terms, NF 1.71 dB, and 1.72 dB at -39 C (commit 651d2fa).
   * - R6-1
     - Moving R_cm alone to a ground pin of its own leaves about 130 fF of the source node on vss
       and turns the common-mode source return capacitive from about 6 to 10 GHz.
     - high
     - The core and both C_ex banks sit in an 81/53 substrate cut on ``vss_rf``, so R_cm and the
       source nodes' substrate capacitance share one bond, and the pad, the mixer, the bias
       block and the tank bank stay on vss. On the drawn macro the supply island (vdd and vss
       moving together) still resonated against its two bonds near 9.2 GHz and, coupled to
       ``vss_rf`` through about 47 fF of extraction, turned the return capacitive at 10 GHz;
       vdd and vss now have three bonds each, the package requirement in the datasheet. Four
       attempts are in the failure notes.
     - Own row ``cm_source_return``: the least phase of the common-mode return at srcp, 0.1 to
       10 GHz, with the gates following their sources, 1.8, 1.5, 2.3 and 2.2 deg at tt, ss_hot,
       ff_cold and ss_hot_rc_low (above 0); ``stab``'s common-mode feedback ratio 0.24, 0.25,
       0.22 and 0.25 at the board and 0.29, 0.29, 0.26 and 0.29 at the IP's pins (budget 0.5,
       was 0.73 to 0.75); ``mu_cm`` 1.471 or more; over 8 mismatch samples at ss_hot (a
       one-off sampled copy of the row, commit 0604a84) the least phase is 1.45 to 1.52 deg.
   * - R6-2
     - A flat macro nested inside ``.subckt lna`` leaves every inner-net probe on an unconnected
       net, because signoff rewrites names one level below the deck's top only.
     - high
     - ``cells/lna.spice`` holds the top-level ``Xlna`` instance of ``lna_macro`` and the four
       inductors, with no subcircuit around them, and the sensor and stress pair lists are
       regenerated (the stress list now counts the LVT devices too).
     - ``tests/test_probes.py`` maps every inner net that an amplifier deck probes to the
       macro's schematic and, through ``signoff extract``, to its flat extraction; ``tran`` and
       ``stress`` at every corner on the macro, and at tt with ``--schematic`` (commit fd2bcf9:
       headroom 0.351 V, overstress +0.0167 V, cascode margin 0.589 V on the schematic).
   * - R6-3
     - The vcas branch's source from vdd keeps about 0.25 V at ss_hot, so a cascoded PMOS cannot
       serve and a short plain one copies 6 to 18% low.
     - medium
     - One PMOS of W 480 um and L 1 um on each side of the mirror: abs(Vdsat) under 0.1 V, and the
       copy about 3.5% low at every corner, which the level-shift resistor absorbs.
     - Own row ``vcas_source_margin`` (0.05 V or more): 0.292, 0.057 and 0.549 V; ``headroom``:
       0.280, 0.251 and 0.297 V at tt, ss_hot and ff_cold; the crossings (least headroom 0.155 V
       at ss_hot_rc_low).
   * - R6-4
     - The vcas branch and the replica hold each other up, so the bias block has a second state
       with every current at zero.
     - medium
     - A start-up pfet drives vraw up while four fingers of the mirror carry less than a long
       nfet on the replica's gate (R9-1).
     - Own rows ``startup`` and ``startup_vcas``, from the ``startup`` deck (four sequences from
       zero, at commit cc4ae20): ``startup`` 0.75, 0.27, 1.95 and 0.05%, ``startup_vcas`` 0.006,
       0.010, 0.004 and 0.005 mV at tt, ss_hot, ff_cold and ss_hot_rc_low. Each run reads 12 us
       after the reference, because the gates charge the board's 10 pF DC blocks through the
       100 kohm feeds; the core current comes within 3% 4.5 to 6.0 us after the reference.
   * - R6-5
     - The model holds the route capacitances at 5 fF, which the macro's routes will replace.
     - medium
     - The trim bench lists ``lna_macro`` beside the leaves, and ``lna.routes`` takes each
       route at inp, inn, srcp, srcn, outp and outn as the macro's capacitance on the net less
       the leaves' own at its pins: 13.0, 11.1, 2.0, 1.9, 10.8 and 10.4 fF.
     - ``model_s11_fmin`` 0.73, 0.67, 0.79 and 0.61% and ``cex_code`` 0 LSB at every corner; a
       model test in which 20 fF on each gate moves the S11 minimum 2.68% at code 3 on the
       extracted leaves' block runs at tt (2.10 to 3.74% over the codes).

Review of the drawn blocks and of the plan for power-down and the macro
-----------------------------------------------------------------------

The landed IP with all four blocks drawn (commit 779f21c) was read as netlists and layouts and
rerun outside CI: held codes at -40 and 85 C, supply and reference ramps and dips, the reference
off, 20 mismatch samples of ``tran`` and ``startup`` at ss_hot and at ss, 85 C, 1.62 V with low
passives, mu from 10 MHz to 40 GHz, the stress pairs, and NF by a second method. R7-1 to R7-3
come from those runs. A further reviewer then read the plan for power-down, the bias under
mismatch, the macro and the RF views (R8-1 to R8-5). R8-2 concerns the macro, and its row gives
the macro's runs.

The "after" figures come from ``signoff run signoff/lna.toml`` at commit 79785ad (2026-12-25),
with all four blocks drawn and extracted and four corners, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R7-1
     - The IP had no off state: with the reference off it drew 65, 56 and 183 uA at tt, ss_hot
       and ff_cold, because the start-up device held the vcas branch on and each low tank bit's
       hold divider drew about 45 uA.
     - high
     - A pin ``en``. Low, it pulls the mirror's PMOS gate to vdd, vcas and the replica's gate to
       vss (so the gate feeds turn the input devices off), holds the start-up off,
       and turns each tank bit's inverter into a NOR with the inverted enable, so its divider
       sits at vss. A few transistors in ``lna_bias`` and ``lna_tank_bank``, drawn with them.
     - Own rows ``off_current`` (0.031, 0.0073, 0.0022 and 0.034 uA at tt, ss_hot, ff_cold and
       ss_hot_rc_low; 1 uA limit) and ``wakeup`` (0.76, 0.25, 2.09 and 0.16%; 3% limit) from
       ``benches/power_down.spice``; ``make crossings`` (0.099 uA or less, ff at 85 C and
       1.98 V); the planted fault ``fault_tank_divider_gating`` (31 to 51 uA, caught by
       ``off_current``); each leaf's own off-current row; 8 mismatch samples at tt, ff_cold and
       ss_hot_rc_low outside CI at commit 960b1ab (off current 0.034 uA or less; the wake-up error
       follows the core current's own mismatch spread, up to 7.9%).
   * - R7-2
     - The bias rows held only at the nominal device. Over 20 mismatch samples the vcas source
       fell to 0.009 V over abs(Vdsat) at ss_hot and M1 to 0.111 V over Vdsat at the low-passive
       crossing, because vcas spread about 25 mV (one sigma) from a single-finger copy and moved
       about 0.1 V with the resistor corner.
     - high
     - LVT cascodes in the core and the replica (about 0.1 V less Vgs, so the stack has room for
       both ends of the resistor corner), the copy as four replica fingers in two stacked legs
       (half a finger's mismatch), and a 6.9 um level shift that balances the two ends. The low
       passive crossing is a fourth sign-off corner, ``ss_hot_rc_low``. Six attempts are in the
       failure notes.
     - Sampled rows ``vcas_source_margin_mismatch`` at ss_hot (0.068 to 0.123 V, 0.05 V limit)
       and ``headroom_mismatch`` at ss_hot_rc_low (0.209 to 0.250 V, 0.15 V limit), 8 samples
       each; nominal ``vcas_source_margin`` 0.109 V and ``headroom`` 0.218 V at their worst
       corners; ``make crossings`` (least headroom 0.297 V, least vcas source margin 0.124 V).
   * - R7-3
     - The bias block's comment said that the start-up inverter draws no current once biased;
       its PMOS draws 2.6 uA at ff_cold.
     - low
     - The comment says what it draws.
     - ``cells/lna_bias.spice``.
   * - R8-1
     - A 1/8 replica on the same 125 uA reference sets 1.0 mA per side, and every row written
       against 12 times iref reads 33% off; added fingers at the replica's density add 62.5 uA
       each.
     - high
     - The replica stays at 1/12 with the 125 uA reference. The four copy fingers carry what one
       finger did, about 56 uA at tt, so the power stays under budget.
     - ``core_current`` (0.85, 0.40, 2.14 and 0.20%) and ``power`` at tt (5.90 mW against
       5.92 mW before).
   * - R8-2
     - Listing the drawn macro was expected to hide the leaves' layouts from the model's block
       runs. Not a fault: a command bench gets each listed cell's own extraction.
     - none
     - None needed.
     - The run's ``cells.spice``: every deck bench's holds ``lna_macro`` "extracted by Magic" as
       one flat subcircuit, and the trim bench's holds ``lna_core``, ``lna_cex_bank``,
       ``lna_bias`` and ``lna_tank_bank`` each "extracted by Magic" beside it (``signoff sim
       signoff/lna.toml sp noise stab stress tran startup power_down p1db trim --corner tt`` at
       commit 0071bff).
   * - R8-3
     - A sampled core-current row at 6% would sit at a coin flip, and a sampled headroom row at
       ss_hot passes on the old circuit; the failing case is the low-passive crossing.
     - medium
     - The core current's spread is a printed figure, not a row: ``tran`` prints the signed
       error. The headroom row is sampled at ss_hot_rc_low.
     - ``tran.core_current_signed_error_pct`` over the samples: sigma 2.84% at ss_hot (-3.3 to
       +5.1%) and 3.03% at ss_hot_rc_low; on the macro (commit fd2bcf9, whose flat netlist
       draws the samples in another device order) 3.68% (-4.2 to +4.6%) and 3.95%, in the
       datasheet; ``headroom_mismatch``.
   * - R8-4
     - With LVT cascodes and the input gates held near 1 V while off, an LVT device per side
       would stand against vdd and leak 0.3 to 1.5 uA at ff, 85 C, 1.98 V.
     - medium
     - The input devices are off too: the replica's gate goes to vss with ``en`` low, and the
       100 kohm feeds pull the input gates low.
     - ``off_current`` in ``make crossings``: 0.089 uA with the reference on and 0.099 uA with it
       off at ff_hot_1v98.
   * - R8-5
     - A pull-down device on ``inp`` or ``inn`` while off would see the gate's RF swing above its
       own gate, 0.11 to 0.13 V over the supply at -22 dBm.
     - medium
     - No MOS terminal is added on the RF gates; they are pulled low through the feeds from the
       ``iref`` side.
     - ``stress`` with ``en`` low at -22 dBm, run outside CI (``signoff sim signoff/lna.toml
       stress --corner tt,ff_cold --at en_on=0`` at commit 79785ad): +0.0068 and +0.0072 V over
       the supply, a recorded figure.
   * - R9-1
     - Sensing vcas, the start-up left 2 of 30 dies 70% low at ss, -40 C, 1.62 V.
     - high
     - Sense the copy's current against the reference's.
     - Sampled rows ``startup_mismatch`` and ``startup_sequence_mismatch``.

Planted faults
--------------

The architecture's table of planted faults, as the faults now stand. Each is caught by the faults
check of ``signoff run`` (run at commit fd2bcf9 for ``lna``, where ``make layout`` rebuilds the
patched leaf and the macro around it, and at commit 79785ad for ``signoff run
signoff/lna_cex_bank.toml``, whose layout fault it holds).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Fault
     - Patch
     - Fails
   * - Both gate feeds of the bias block drawn 0.51 um long in place of 100 um
     - ``signoff/faults/bias_resistor.patch``: ``cells/lna_bias.spice`` and
       ``layout/lna_bias.tcl``, rebuilt by ``make layout``
     - ``spec:nf`` at ss_hot and ss_hot_rc_low (NF 4.74 and 5.30 dB; the feeds keep their gate
       ends in place, so the macro stays LVS-clean). The architecture's table
       expected a feed 1 um long to read about 5.3 dB at tt and S11 of -11 to -12 dB, taking it as about 1 kohm; with its two
       heads it is about 1.9 kohm, and it read 3.78 dB at tt and 4.43 dB at ss_hot, which fails
       only the stretch row. The row stays ``spec:nf``; the slip is the shortest feed that the
       rules pass.
   * - The tank bank's divider gating left out: each bit's enable devices tied off, so the bit
       inverters drive their hold dividers whatever ``en`` does
     - ``signoff/faults/tank_divider_gating.patch``: ``cells/lna_tank_bank.spice`` and
       ``layout/lna_tank_bank.tcl``, rebuilt by ``make layout``
     - ``spec:off_current`` at every corner (39.7, 31.0, 51.1 and 39.7 uA at tt, ss_hot, ff_cold
       and ss_hot_rc_low, with bit 0 low at tank code 2)
   * - C_ex bank units 1 and 4 swapped
     - ``signoff/faults/cex_units_swapped.patch``: ``cells/lna_cex_bank.spice`` and
       ``layout/lna_cex_bank.tcl``, rebuilt by ``make layout``
     - ``spec:cex_code`` (3 LSB at tt and ss_hot_rc_low), because the model holds the bank to
       its design weights
   * - A missing via to one MIM unit of the C_ex bank
     - ``signoff/faults/cex_missing_via.patch``: ``layout/lna_cex_bank.tcl``, rebuilt by
       ``make layout``
     - ``lvs`` in ``signoff/lna_cex_bank.toml``
