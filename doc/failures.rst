Design failures
===============

Each note gives what failed, in which run, its cause and the fix. Runs are
``signoff sim signoff/lna.toml BENCH --corner CORNER`` on the schematic unless a note says
otherwise, all made on 2026-12-24.

Common-mode instability near the supply resonance
-------------------------------------------------

``stab`` at tt, in the first cut of the whole amplifier, read mu_cm 0.786 at 0.91 GHz with a
common-mode feedback ratio of 2.0. The 20 pF supply decoupling was damped by 2.4 ohm, far under
the sqrt(L/C) of 10 ohm that the 2 nH bond-wire loop needs, so the loop stayed resonant and the
source return of the input devices turned capacitive, as the design review predicted for an
undamped supply. Raising R_cm to 50 ohm gave 1.12 and to 100 ohm gave 1.28, at the cost of
headroom. The fix kept R_cm at 25 ohm and raised the damping resistor to 9.6 ohm
(res_generic_po W 10, L 2): mu_cm became 1.25 with a feedback ratio of 0.39.

Trim banks too narrow for the corners
-------------------------------------

With the C_ex bank stepped at 4.5% of Ct (as first planned) and the tank unit at 50 fF across the
outputs, ``sp`` chose C_ex codes 4, 2 and 7 at tt, ss_hot and ff_cold. At ff_cold S11 was still
falling at code 7 (-14.3 dB at 6, -15.9 dB at 7), so the bank ran out. The tank search sat on
code 0 at ss_hot and code 3 at ff_cold with the gain still rising. The corners move Ct by about
six steps of 4.5%, not three, because the MIM spread of 11% at the cap corners adds to a smaller
Cgs at ff_cold. The C_ex step was widened to 7.5% of Ct (unit MIM 3.07 um, switch 9 um, fixed MIM
6.6 um) and the tank unit to 120 fF (MIM 10.8 um, switch 80 um, fixed MIM 19.47 um). The codes are
now 4, 2 and 6 for C_ex and 2, 1 and 3 for the tank. The tank still sits on its top code at
ff_cold. The gain there is 21.9 dB, so no row is at risk.

C_ex switch budget
------------------

The C_ex budget asks for a switched unit with a Q of 30 or more when on and an off capacitance under
25% of the unit. With sky130_fd_pr__nfet_01v8 the product of on resistance and off capacitance is
about 0.56 ps (AC runs of one switch alone at tt, 27 C), so the two cannot both hold at 2.44 GHz.
The switch was sized for Q, and its off capacitance is left at about 26% of the unit (20.7 fF on,
5.3 fF off). At tt the whole bank reads a Q of 31 at code 0 and 57 at code 7, from an AC run of the
bank alone with s at 0.1 V. This is a design budget, not a limit of the specification, and the rows
are met with it.

Cascode headroom at low supply
------------------------------

An ngspice operating-point run of the first lna_core alone (tt, 27 C, vdd 1.62 V, 1.5 mA per
side) showed that with vcas at 1.2 V the input device sat only 0.09 V over its saturation voltage. The cascode divider was moved from 0.7 to 0.8 of vdd (1.30 V
at 1.62 V), which leaves 0.18 V.

Trim search lost its running best
---------------------------------

The first ``trim_search.inc`` kept its running best gain in the plot of the last analysis, so each
new analysis hid it and the tank code came out empty. ngspice keeps a vector made by ``let`` in the
current plot. The search now makes its running values in the ``const`` plot, which every later
plot can read.

Off tank switches above the supply
----------------------------------

The first tank bank held the nodes of an off switch at vdd through its hold resistors. The nodes
follow the output swing, so at -22 dBm the gate-to-node voltage of an off switch exceeded the
supply. The ``stress`` bench, run on the landed circuit with every pair of gate, drain, source and
body, read 0.189 V over the supply at tt, 0.167 V at ss_hot and 0.160 V at ff_cold (the outputs
also sat only 0.095 V below vdd with R_tcm at 30 ohm). Each bit's inverter now feeds a decoupled
res_high_po divider that holds the off nodes near vdd/2, and R_tcm is 100 ohm, which sets the
outputs about 0.3 V below vdd. The same bench reads +0.006 to +0.008 V on the repaired schematic.

Input device headroom at low supply, second attempt
---------------------------------------------------

The earlier note's 0.18 V came from an operating point of the core alone at tt and 1.62 V. The
whole amplifier in transient at ss_hot, with a sensing device that copies M1's terminal voltages,
read 0.114 V, because vcas as a fraction of vdd does not follow M1's Vgs. vcas is now the ``iref``
pin's voltage, a res_high_po level shift above the replica's gate, so it moves with Vgs over
process and temperature. At first the shift was 2.8 kohm (W 0.35, L 1.85 um), which gave 0.178 V
at ss_hot, but the crossings run read 0.110 V with slow devices and low resistors at 85 C and
1.62 V, because the drop follows the resistor corner and Vdsat follows the devices. The shift is
now 3.35 kohm (L 2.4 um), which read 0.15 V there in a one-off run. A pfet_01v8 in triode
(W 1, L 1 um, gate on vss) was tried in place of the resistor first, so that the shift would
follow the devices; at tt it pushed the pin to 3.25 V, because its channel was far too weak, and
widening it would make the shift hang on its own threshold, so it was dropped. The cost of the
longer resistor is compliance at the ``iref`` pin, which now sits about 0.42 V above the
replica's gate.

Core current away from its copy
-------------------------------

The replica's source resistor was one long res_high_po strip while R_cm was four short units, so
their ratio moved with temperature, and the replica did not copy the DC drop of Ls. ``tran``
read the core current 2.75% from 12.5 times the pin current at ff_cold. Both are now built from
one 5.73 x 0.51 um unit, six in series in the replica plus four in parallel that copy Ls's 3.7 mV.
The error is now 0.22 to 1.45% over the three corners.

Resistor implant lost from the GDS
----------------------------------

In the first drawing of both blocks, the GDS written after Magic's full DRC check held no
resistor implant layer, so every res_high_po came back from extraction as res_generic_po and LVS
failed. The layout scripts now write the GDS before they run the DRC check.

R_cm units under the minimum resistor length
--------------------------------------------

Magic draws a res_high_po body 0.16 um shorter than its length, so the 0.5 um units of R_cm and
the replica left a body under the 0.35 um minimum and gave four DRC errors. The unit is now
0.51 um long in both blocks, which raises each unit by 0.6%.

C_ex codes after the first extraction
-------------------------------------

With both blocks extracted and the bank unchanged (fixed MIM 6.6 um, units 3.07 um, switches
9 um), ``sp`` chose C_ex codes 1, 0 and 3 at tt, ss_hot and ff_cold, against codes 3 or 4 at tt
and 1 to 6 everywhere. The drawn bank read 161.5 fF at code 0 against 129.2 fF on its schematic
(``cex_block`` at tt), from its wiring, the dummies beside g and the MIM bottom plates, and the
step fell from 15.3 to 13.6 fF. Each attempt below was run with ``sp`` at the three corners and
``cex_block`` on the extracted bank, all on 2026-12-24 before commit b7f6464.

1. Units 3.72 um and switches 13.2 um (a step of about 20 fF), fixed MIM 4 um: codes 3, 2 and 4,
   but the bank's Q with every switch on fell to 26 at ss_hot, under the 30 of the budget.
2. Switches 16 um and hold resistors 110 um: Q 31.7 at ss_hot, but the larger off capacitance
   moved the codes to 2, 1 and 4.
3. Fixed MIM 2.8 um: codes 3, 2 and 5, with Q 29.6 at ss_hot.
4. Switches 17.5 um: codes 3, 2 and 5, step 19 fF, Q 32.4 at ss_hot. This is the bank as drawn.

The fourth bank then showed the instability of the next note, which its gate feeds mended
without moving the codes.

Negative input resistance near 9 GHz with the wider C_ex switches
-----------------------------------------------------------------

With the wider bank and both blocks extracted, ``stab`` at ff_cold read mu_dm -0.999 at 8.9 GHz,
where abs(S11) of the differential mode reached 1.0001; tt and ss_hot stayed at 1.007. The same
run on the schematic with the new bank failed too, and with the old bank it passed, so the bank
was the cause and not the extraction. The switch gates sat on the code lines, which are an AC
ground in differential mode, so the on switches put their channel capacitance (about 24 fF each
at 17.5 um) from s to ground. With Ls that turned the source impedance capacitive above about
8 GHz, and a capacitive source gives a negative input resistance. Each bit now feeds its gates
through about 20 kohm inside the bank, so the gates follow the channel at RF. mu_dm is back to
1.007 at ff_cold, and the off-state Q of the bank rose from 24 to 31.

Replica against the extracted core
----------------------------------

With the core extracted, ``tran`` at ff_cold read the core current 3.4% above 12 times the pin
current, against 0.2% on the schematic, and 1.2% low at ss_hot against 1.4% high. The extracted
core has each 2 um finger as its own device, while the replica was one W=4, nf=2 device. With the
replica written as two 2 um devices in a one-off run, the error fell to 1.47% at ff_cold and
0.42% at ss_hot, so the replica now has that form.

Common-mode feedback ratio over its budget at 10 GHz
----------------------------------------------------

With both blocks extracted, ``stab`` in the CI run at commit 811b770 reads the common-mode
feedback ratio at 0.67 (tt), 0.67 (ss_hot) and 0.68 (ff_cold), each at the 10 GHz end of the
sweep, against a design budget of 0.5. The schematic with the old bank read 0.33 to 0.41, and a
one-off schematic run with the wider bank and its gate feeds read 0.52 at ff_cold, so both the
wider bank and the extracted wiring raise it. The rows hold: mu_cm is 1.217, 1.180 and 1.184.

At 10 GHz the common-mode input is nearly lossless behind L_G (abs(S11) of 0.992 at tt), so the
ratio's denominator is small and a common-mode S12 of 0.08 is enough to reach 0.67. One-off
``stab`` runs at tt, each with one element added to a copy of the deck
(``signoff sim CONFIG stab --corner tt`` on 2026-12-24, extracted blocks, circuit of commit
ab5412a), find where the feedback runs:

====================================================  ==============  =========
Element added                                         feedback ratio  mu_cm
====================================================  ==============  =========
none                                                  0.673           1.217
vss held at the bench's ground by 1 F                 0.055           1.447
vdd held at the bench's ground by 1 F                 0.211           1.426
vdd to vss on chip, 1 F                               0.688           1.200
vcas held at AC ground by 1 F                         0.866           1.059
====================================================  ==============  =========

The feedback therefore returns through the vss bond wire, which the core's common-mode current
shares with the input's return, and not through vcas or the on-chip decoupling. Three attempts to
close the core's common-mode current loop on chip made it worse:

1. 1 pF from scm to vdd: ratio 0.75 at 1.58 GHz, mu_cm 1.064.
2. 5 pF from scm to vdd: mu_cm below 1 (unstable near 0.63 GHz).
3. 2 pF from scm to the tank's common node: mu_cm 0.227 near 0.69 GHz.

Each capacitor resonates with Ls and the tank inductors in common mode below the band. The bond
wires are the receiver's package model, so they were not changed. The budget stays missed and
stays on the pending list, with its best figure of 0.67 to 0.68.

With the bias block and tank bank drawn too, ``stab`` at commit 79785ad read the ratio at 0.73
to 0.75. Two more ground returns were tried at tt before the macro was drawn, on copies of the
decks at commit 9ab069c with the four extracted leaves and the route estimates
(``signoff sim CONFIG stab --corner tt``, 2026-12-25):

=====================================================================  ==============  =========
Ground return                                                          feedback ratio  mu_cm
=====================================================================  ==============  =========
one vss bond (the design then)                                         0.740           1.177
2 vss bonds in parallel, k 0.4 between neighbours                      0.701           1.206
4 vss bonds, k 0.4 between neighbours and its powers further out       0.628           1.245
6 vss bonds, likewise                                                  0.562           1.252
core and both C_ex banks on a ``vss_rf`` pin and bond of their own     0.327           1.555
the same, with k 0.3 between the vss and vss_rf bonds                  0.186           1.469
the same, with k 0.5                                                   0.295           1.409
=====================================================================  ==============  =========

Parallel bonds lower the shared inductance only slowly, because their mutual inductance adds back
about 40% of each one. The design takes the second return: R_cm and the source nodes' substrate
capacitance (the core's and both banks' devices, inside an 81/53 substrate cut in the macro) share
the ``vss_rf`` bond, and the pad, the mixer, the bias block and the tank bank stay on vss. The
same ``vss_rf`` run read 0.280 at ff_cold.

Source return on the drawn macro
--------------------------------

The first ``stab`` deck measured the common-mode source return as the voltage at srcp for a test
current into both source nodes with the IP off and the gates free. On the four extracted leaves
with no routes (a one-off copy of the decks at commit d0f53eb, tt) it read -20 deg at 10 GHz,
because Ls resonates with C_ex and the gate's own capacitance, which stand across gate and
source and are no part of the return. The deck now makes each gate follow its source through a
voltage-controlled source during that run, so C_ex and Cgs carry none of the test current, and
the same copy then read +1.8 deg or more.

With the macro drawn (first floor plan, one bond each for vdd, vss and vss_rf), ``signoff run
signoff/lna.toml`` at commit 0071bff read the source return at -46.6, -46.7, -48.0 and -51.1 deg
at tt, ss_hot, ff_cold and ss_hot_rc_low, and the common-mode feedback ratio at 0.59 at tt (0.75
at the IP's pins), while mu_cm held at 1.30 or more. In that run vss and vdd moved together
against the board's ground, an island resonating against its two bonds near 9.2 GHz, and the
extraction coupled vss_rf to it through 26.9 fF to vss (about 15 fF of it the edge capacitance
that Magic gives the leaves' metal inside the substrate cut towards the substrate outside) and
about 20 fF to vcas, the code lines and other nets held on the vss side. With the 26.9 fF taken
out of a copy of the run's netlist the ratio read 0.499 at tt, and with every such coupling taken
out 0.394. These attempts followed, each ``stab`` on the extracted macro (2026-12-25):

1. A second floor plan with every pin on the macro's edge, the substrate cut 4 um clear of the
   leaves and no vss wiring over it: vss to vss_rf fell to 17.7 fF, but the pin lines added
   wiring inside the cut, and tt read 0.63, 0.81 at the pins and -50.7 deg. Its source lines
   were also 111.7 and 79.1 um long, no mirror image, so the first floor plan stays.
2. Two bonds each for vdd and vss, coupled by 0.4: 0.38 and +1.8 deg at tt, but -6.2 and -6.7
   deg at ss_hot and ss_hot_rc_low, where the island's resonance sat just under 10 GHz; with a
   coupling of 0.6 tt read -23 deg.
3. Three bonds each for vdd and vss, neighbours coupled by 0.4 and the outer two by 0.16: the
   ratio reads 0.22 to 0.25 at the board and 0.26 to 0.29 at the pins, and the return stays
   inductive at every corner. This is the design, and the datasheet gives it as the package's
   ground requirement.

For comparison, the design before the macro (the decks of commit 9ab069c, four extracted leaves,
route estimates, one bond each for vdd and vss and no ``vss_rf``), given the same pin sweep,
read 0.733 to 0.752 at the board and 0.891 to 0.946 at the pins over the four corners.

Bias-resistor fault inside the noise row
----------------------------------------

The planted fault swaps the width and length of the gate feed to inp, which leaves the replica's
2 pF filter about 5 ohm from the gate. On the schematic it failed the noise row at ss_hot by
0.08 dB (4.58 dB). In the first CI run on the extracted blocks (commit b7f6464) the patched copy
read 3.50, 4.36 and 2.64 dB at tt, ss_hot and ff_cold, so the fault check failed. A one-off
``sp`` run of the same copy read S11 -7.7, -8.6 and -6.9 dB, so the fault is now aimed at the
S11 row.

Bias fault that cut the macro's gate routes
-------------------------------------------

In the first ``signoff run signoff/lna.toml`` on the drawn macro (commit 3415240) the bias fault
was caught, but with NF 37 to 40 dB in place of about 4 to 5 dB. The shorter feeds moved their
gate ends, so the macro's routes, drawn to the full-length feeds' ends, no longer met them:
``signoff extract signoff/lna_macro.toml`` on a patched copy failed LVS with inp and inn each
short of a resistor end, and the gates had no DC path to the bias. ``layout/lna_bias.tcl`` now
keeps each feed's gate end where a 100 um feed puts it whatever the drawn length (the nominal GDS
compares equal in KLayout's LayoutDiff), and the patched macro is LVS-clean. The noise deck on the
patched copy then read 4.13, 4.74, 3.40 and 5.30 dB at tt, ss_hot, ff_cold and ss_hot_rc_low
(``signoff sim signoff/lna.toml noise --corner tt,ss_hot,ff_cold,ss_hot_rc_low --samples 0``,
2026-12-25). The other two amplifier faults leave the patched macro LVS-clean too.

Start-up device that latched a second state
-------------------------------------------

The first vcas branch had its start-up device from the mirror's gate (pbias) to vraw, with its
gate on iref, so that it conducted only while vraw sat under iref. ``tran`` at tt
(``--schematic``, 2026-12-24) read iref at 1.78 V, gain 10.6 dB and M1 0.31 V under Vdsat. With
the sign-off's ``ngbehavior=hsa`` the operating point came out with iref at 4.6 V and vcas at
0.83 V: the start-up device held vraw at pbias, so vcas stayed too low for the replica's cascode
to sink the reference, and iref stayed high enough to keep the start-up device on. Run without
that option, the same deck found the biased state, so the fault hid behind the solver's path. The
start-up device now pulls pbias to vss, and an inverter that senses vcas turns it off.

Slow start-up with a low inverter threshold
-------------------------------------------

With the inverter sensing vraw and a threshold near 0.5 V, the ``startup`` deck at tt showed the
start-up device turn off at vraw of about 0.5 V, where the loop does not yet hold itself up. vcas
crept from 0.54 to 0.72 V over 1.5 us while the ideal reference lifted iref to 7 V and the gates
to 5 V, and the core current was 262% high at 3 us. The inverter now senses the filtered vcas with
a threshold near 1 V, the start-up device is 2 um wide, and the cascode gate filter is about
3 kohm in place of 28 kohm. iref now settles at 0.97 V within 300 ns.

Start-up window against the board's DC block
--------------------------------------------

With the bias settled within 300 ns, the ``startup`` deck at tt still read the core current 26%
low at 3 us and 62% low with the reference 1 us late. The gates charge the board's 10 pF DC blocks
through the 100 kohm gate feeds, a time constant of about 1 us that no bias circuit can shorten
without lowering the feeds, which the noise budget sets at 50 kohm or more. Each run is therefore
12 us long, and the deck prints the time at which the core current comes within 3% (5.4 us after
the reference at tt).

Input device headroom at a crossing with the new vcas branch
------------------------------------------------------------

With the level-shift resistor at 6.8 um, ``signoff sim crossings/lna.toml tran`` at ss_hot_rc_low
(ss, 85 C, 1.62 V, low resistors and MIM) read M1 at 0.147 V over Vdsat, under the 0.15 V row,
while the vcas source at ss_hot kept 0.068 V over its own Vdsat. Both figures move with vcas in
opposite directions, the first with the low resistor corner and the second with the high one. At
7.0 um the crossing reads 0.156 V and ss_hot's source margin 0.057 V.

Bias fault that failed only a stretch row
-----------------------------------------

The first drawn bias fault made both gate feeds 1 um long (about 1.9 kohm each with their heads)
in the layout script and the schematic. ``signoff run signoff/lna.toml`` at commit c19a7b8 ran it
aimed at the stretch noise row, and its fault check failed: the rows of the patched copy read NF
3.78 dB at tt and 4.43 dB at ss_hot (runs of the noise deck in a patched copy, 2026-12-24), which
fail only the 3 dB stretch row, and a stretch row gates nothing. A feed of one head and a short
body still isolates the 2 pF gate filter well enough. The fault now draws both feeds at the
length of R_cm's unit, 0.51 um, the shortest that Magic's rules pass (about 1.5 kohm), and the
noise deck reads 4.15, 4.86 and 3.44 dB at tt, ss_hot and ff_cold, so it is aimed at the noise
row, which it fails at ss_hot.

No off state
------------

With the reference off, the IP drew 65, 56 and 183 uA from vdd at tt, ss_hot and ff_cold (a
held-out run of the ``startup`` deck's circuit at tank code 2, recorded in the design review). The
start-up device held the vcas branch on with vcas near the inverter's threshold, and the off tank
bit's hold divider drew about 45 uA whatever the reference did. A pin ``en`` now switches both
leaves off: with it low the mirror's gate goes to vdd, vcas and the replica's gate go to vss (so
the gate feeds pull the input devices off), the start-up device has en in series, and each tank
bit's inverter becomes a NOR with the inverted enable, so its divider sits at vss.

Bias rows over mismatch
-----------------------

The bias rows held only at the nominal device. ``signoff sim signoff/lna.toml tran --samples 8``
at commit 779f21c (extracted blocks, 2026-12-24) read the vcas source 0.029 to 0.107 V over
abs(Vdsat) at ss_hot (3 of 8 samples under 0.05 V) and M1 0.117 to 0.172 V over Vdsat at
ss_hot_rc_low (3 of 8 under 0.15 V). vcas is a level shift (a copy of half the reference through
a resistor) above a replica finger's gate voltage, so it spread by about 25 mV (one sigma) and
moved by about 0.1 V between high and low resistors. These attempts followed, each a schematic run
of ``tran`` with 8 samples at ss_hot and ss_hot_rc_low, or of the bias block's own deck
(2026-12-24):

1. LVT cascodes in the core, the replica and the copy, level shift 6.0 um in place of 7.0 um. The
   nominal room grew (vcas source 0.115 V at ss_hot, M1 0.218 V at ss_hot_rc_low), but the
   samples spread more (vcas source 0.043 to 0.152 V, one under the row). The copy's LVT cascode
   was the difference.
2. The copy's cascode back to ``nfet_01v8``: vcas source 0.050 to 0.170 V, one sample 0.1 mV
   under the row. The copy's single finger set most of the spread: in the bias block's deck, a
   copy device of 30 um2 in its place cut the range of vcas over the samples from 68 to 30 mV.
3. A longer copy device (W 2.5 to 4 um, L 0.3 um) to cut its mismatch. Its current no longer
   tracked the replica's, and vcas moved 0.16 V between high and low resistors. Dropped.
4. A copy degenerated by its own 3 kohm resistor, so that its current would follow 1/R and cancel
   the resistor corner in the level shift. The level shift still moved from 0.33 to 0.25 V
   between high and low resistors. Dropped.
5. A diode-connected PMOS as the level shift, which has no resistor corner. It drops 0.67 to
   0.73 V (``pfet_01v8_lvt``, W 10 um, L 0.5 um) where about 0.4 V is needed, and it rises at
   -40 C, where the slow, cold, 1.62 V crossing has the least room. Dropped.
6. The copy as four replica fingers, two legs of two in series, which carry about what one
   finger carries with half its mismatch: the range of vcas over the bias block's samples fell
   from 68 to 49 mV. This is the design, with the LVT cascodes in the core and the replica, the
   copy's cascode on ``nfet_01v8`` and a level shift chosen last.

With the stacked copy the copy current fell a little, so a 5.7 um level shift left vcas too low:
at ss_hot_rc_low one sample read M1 0.133 V over Vdsat while the vcas source kept 0.153 V or more
at ss_hot. At 6.6 um the worst samples read 0.104 and 0.170 V, and at 6.9 um 0.088 and 0.181 V,
which leaves both rows about equally clear (schematic runs). Drawn and extracted, ``signoff run
signoff/lna.toml`` at commit 79785ad reads the vcas source 0.068 to 0.123 V at ss_hot and M1
0.209 to 0.250 V at ss_hot_rc_low over the 8 samples.

A sensing device of M1's full width in place of the 2 um one changed the sampled headroom by under
5 mV, so the spread is the circuit's and not the bench's.

Stress probes on unlabelled nets
--------------------------------

The first ``signoff run signoff/lna.toml`` with the stacked copy (2026-12-25) read the
``overstress`` and ``cascode_margin`` rows as not measured. The stress pair list probes every MOS
terminal net by name, and the joints between the copy's stacked fingers (``ncopy1``,
``ncopy2``) had no label in the layout, so the extracted netlist named them otherwise and the
probes found no vector. Both joints are now labelled in ``layout/lna_bias.tcl``, and every inner
net that a deck probes was checked against the four blocks' extracted netlists.

Wake-up timing under mismatch
-----------------------------

The first ``power_down`` deck timed the wake-up to 97% of 12 times the reference. Run with
sampled copies of its rows outside CI (2026-12-25), 3 of 24 samples never reached that level,
because their core current settles a few percent low, so the measure failed and took the off
current of the same run with it. The deck now times the wake-up to 97% of the core current's own
value at the end of the run, as the start-up deck does, and every sample reports both figures.

Start-up into a low state at slow, cold, low supply
---------------------------------------------------

The bias block's start-up was an inverter that sensed vcas and turned a start-up nfet on while
vcas lay under about 1 V. ``signoff sim signoff/lna.toml startup --samples 30`` at commit 7b7e78c
(the drawn macro, ss_hot taken to -40 C, 2026-12-25) read samples 3 and 17 69.6 and 71.3% under
12 times iref after a 10 us ramp of the supply and the reference together, and after a
reference 10 us behind a 100 ns supply ramp, with vcas at 0.76 V. The same dies started from a
100 ns ramp of both. A one-off deck with the same sequences found 7 such dies in 60 samples
(samples 3, 17, 35, 36, 39, 40 and 42, at commit 2cd0a96), and the start-up deck on the schematic
13 of 60 (``--schematic``, commit 7b7e78c). The dead state of sample 3 read 3.7 uA in the level shift and 3.8 mV on
nshift, and the copy's cascode had 23 mV more Vgs than the level diode at the same current: the
level shift's drop (3.7 uA in 6.3 kohm) only just matched that mismatch, so the loop had no gain
left to rise, and at -40 C and 1.62 V the inverter's threshold sat at that very vcas, half on.

The fix senses current, not a voltage. Four fingers of the mirror are held against a long nfet
on the replica's gate, and a pfet drives vraw up while the copy carries less than 24 to 36% of its
bias, where the level shift has about 70 mV in hand. A first cut with the long nfet at L 4 um
left the ratio at 2.0 at ff_cold (schematic, ``sense`` exploration deck outside the project);
L 6 um gives 2.8 to 4.1 over the four corners and eight crossings. Both the ``startup_mismatch``
and ``startup_sequence_mismatch`` rows were written before the fix and failed there; after it
(commit cc4ae20) every one of the 30 dies starts in all four sequences.
