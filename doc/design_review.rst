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
     - The model is to take the core's gate and source admittances from a block simulation.
     - Not built yet. The model and the ``trim`` bench are on the pending list.
   * - DR3
     - Extraction only adds capacitance, so a bank centred on the bare schematic lands on code 0 at
       ss_hot after extraction.
     - high
     - The schematic carries wire-load estimates and the bank is centred on them. The step was
       widened to 7.5% of Ct after the first corner runs (see the failure notes).
     - ``sp`` at every corner prints the codes and ``cex_code_at_end``: codes 4, 2 and 6 at tt,
       ss_hot and ff_cold, none at an end.
   * - DR4
     - Tank switch nodes held at vss follow the output swing, so an off switch conducts from about
       -23 dBm and P1dB fails at codes that leave a unit off.
     - high
     - One inverter per bit drives the hold resistors to the complement of the bit, so an off switch
       sits at vdd.
     - ``p1db`` at every corner (-12.2, -15.0 and -12.4 dBm). A one-off ``p1db`` at each tank code
       held by ``P1DB_TANK_CODE`` at tt, ff_cold and ff_cold at 85 C and 1.62 V gave -11.5 to
       -14.3 dBm over all twelve runs.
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
     - The planted slip is to be the bias resistor with its w and l swapped.
     - Not built yet; the fault is on the pending list.
   * - DR9
     - Swapping bank units 1 and 4 only reorders the codes, so a model fed each code's measured
       capacitance predicts the same reordered code.
     - medium
     - The model is to hold the bank to its design weights.
     - Not built yet; the model and the fault are on the pending list.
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
     - Budget of 5 ohm or less. ``lna.sizing`` estimates 3.7 ohm with two poly contacts at each
       finger end.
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
     - Not built yet (no layout). The rule stands on the pending list as
       ``both_layouts_extracted``.
