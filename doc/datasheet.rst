poplna datasheet
================

poplna is a 2.44 GHz differential low-noise amplifier for SKY130, made for the receiver of an
industrial wireless sensor chip. Each side is a cascoded common-source stage with inductive
degeneration, sized by power-constrained simultaneous noise and input matching (PCSNIM). A
capacitance C_ex across gate and source sets the input Q apart from the device width, and a 3-bit
bank inside C_ex pulls the input match back onto 2.40 to 2.48 GHz at every corner. A 2-bit bank
recentres the output tank. A replica mirror fed by your reference current sets the bias. The
trim codes are static pins, and the IP contains no logic.

Every transistor figure in this datasheet comes from ``signoff run signoff/lna.toml`` at commit
79785ad (2026-12-25), which reads SIGNOFF PASS, with all four blocks (the core, both C_ex
banks, the bias block and the tank bank) simulated from their extracted layouts (capacitance
only). The inductors are lumped models, and the routes between the blocks are wire-load
estimates. Figures marked "model" come from ``lna.model``, fitted in the same run to block
simulations of the extracted blocks at each corner.

Operating conditions
--------------------

=========================  =====================================================
Supply                     1.62 to 1.98 V
Temperature                -40 to 85 C
Reference current          125 uA into ``iref``, within 5%
Enable                     ``en`` high, a static CMOS level
Source                     100 ohm differential, through a 10 pF DC block and an
                           off-chip 13.3 nH L_G (Q of 30) per side
Load                       the mixer's input pair, AC coupled
=========================  =====================================================

The amplifier draws 1.5 mA per side, 12 times the reference current. The gates are biased
through the IP, so the DC block must stay on the board.

The bias block starts by itself from zero: an inverter that senses vcas turns a start-up device
on while vcas is under about 1 V. With vdd ramped in 100 ns, or with the reference arriving 1 us
after the supply, the core current comes within 3% of 12 times the reference 4.8 to 6.2 us after
the reference arrives (the ``startup`` deck at the four corners), and ends within 2.11% of it
with vcas within 0.02 mV of its operating point. Most of that time is the board's 10 pF DC blocks
charging through the 100 kohm gate feeds, so allow about 7 us after the reference before the
first reception.

Power-down
----------

Pull ``en`` low to switch the IP off. The mirror's PMOS gate then goes to vdd, vcas and the
replica's gate go to vss, the start-up device is opened, and the tank bank's bit inverters hold
their dividers at vss. The 100 kohm gate feeds pull the input devices' gates low from the
``iref`` side, so no device is added on ``inp`` or ``inn`` and the input devices cannot leak
through their cascodes. No node floats, and the C_ex banks need nothing, because their hold
resistors carry no DC current.

If your reference stays on while the IP is off, the ``iref`` pin sinks it to vss and sits at 17
to 35 mV. If you switch the reference off too, the pin falls to vss through the device that
sinks it. Either way the pin stays between vss and vdd.

The ``power_down`` deck holds ``en`` low for 5 us and raises it again, with the codes at 3 and 2.
The settling time is to within 3% of the core current's final value, from the deck at commit
960b1ab; the other figures are the sign-off run's.

=====================================================  ==========  ========  ========  ========  =============
Figure                                                 Limit       tt        ss_hot    ff_cold   ss_hot_rc_low
=====================================================  ==========  ========  ========  ========  =============
vdd pin current with ``en`` low, reference on (uA)                 0.031     0.0065    0.0022    0.034
vdd pin current with ``en`` low, reference off (uA)                0.0078    0.0073    0.00004   0.0017
Off current, worst of the two (uA)                     1 max       0.031     0.0073    0.0022    0.034
Core current error 10 us after ``en`` rises (%)        3 max       0.76      0.25      2.09      0.16
Time to within 3% after ``en`` rises (us)                          5.5       6.1       4.8       4.7
``iref`` pin with ``en`` low, reference on (mV)                    25        35        17        35
=====================================================  ==========  ========  ========  ========  =============

The leakage is largest at the fast, hot, high-supply end, which no sign-off corner holds:
``make crossings`` runs the same deck at eight more corners, and the off current there is
0.099 uA or less (ff, 85 C, 1.98 V, reference off), with the core current within 3% of its
final value 5.0 to 6.2 us after ``en`` rises (``doc/crossings.rst``, commit 960b1ab). Held off
under a -22 dBm tone, no MOS has more than the supply plus 0.0068 V (tt) or 0.0072 V (ff_cold)
across two of its terminals (``signoff sim signoff/lna.toml stress --corner tt,ff_cold --at
en_on=0`` at commit 79785ad), so the IP stands the same input off as on.

Over 8 mismatch samples at tt, ff_cold and ss_hot_rc_low (the deck with sampled copies of its
rows, run outside CI at commit 960b1ab), the off current stays at 0.034 uA or less and the
settling time moves by under 0.1 us. The core current at the end of the wake-up then lies up to
7.9% from 12 times the reference (ff_cold), which is the core current's own mismatch spread, the
same as in steady operation (section Performance).

Performance
-----------

All rows hold after trim. The sign-off corners are tt (1.8 V, 27 C), ss_hot (slow devices, high
resistors and MIM, 1.62 V, 85 C, reference 5% low), ff_cold (fast, low, 1.98 V, -40 C,
reference 5% high) and ss_hot_rc_low (as ss_hot with low resistors and MIM), where the input
devices have the least room.

======================================  ============  =========  =========  =========  =============
Figure                                  Limit         tt         ss_hot     ff_cold    ss_hot_rc_low
======================================  ============  =========  =========  =========  =============
S11, worst in 2.40 to 2.48 GHz          -10 dB        -20.3 dB   -19.2 dB   -18.3 dB   -18.1 dB
Voltage gain at 2.44 GHz                10 dB min     22.4 dB    22.0 dB    22.1 dB    20.4 dB
Noise figure at 2.44 GHz (290 K)        4.5 dB max    2.32 dB    2.98 dB    1.68 dB    3.17 dB
mu, differential, 0.1 to 10 GHz         above 1       1.0081     1.0070     1.0080     1.0127
mu, common mode, 0.1 to 10 GHz          above 1       1.177      1.130      1.174      1.217
Input 1 dB compression                  -22 dBm min   -13.0 dBm  -13.5 dBm  -13.2 dBm  -13.6 dBm
Supply power, reference included        12 mW at tt   5.90 mW    5.01 mW    6.82 mW    4.95 mW
Trimmed codes (C_ex, tank)                            3, 2       2, 1       5, 3       5, 3
======================================  ============  =========  =========  =========  =============

With eight fixed-seed mismatch samples at tt and one code for both sides, S11 is -20.3 dB or
better and NF 2.34 dB or better. The compression row is a transient on the extracted blocks,
which is stricter than the specification's schematic transient. The schematic reads -11.2,
-13.4, -14.0 and -13.4 dBm at tt, ss_hot, ff_cold and ss_hot_rc_low (``signoff sim
signoff/lna.toml p1db --corner CORNER --schematic --samples 0`` at commit 79785ad). Without the
drawn blocks' wiring the schematic trims to C_ex codes 6, 4, 7 and 7, because the bank is
centred on the extracted blocks. ``make crossings`` reruns the short benches at eight more
combinations of the ranges, and every row holds there (``doc/crossings.rst``).

The bias holds over mismatch too. Over eight fixed-seed samples the PMOS that feeds vcas keeps
0.068 to 0.123 V over abs(Vdsat) at ss_hot, and the input devices and cascodes keep 0.209 to
0.250 V over Vdsat at ss_hot_rc_low (rows of 0.05 and 0.15 V). The core current per side in the
same samples lies within -3.3% to +5.1% of 12 times the reference at ss_hot, with a sigma of
2.84% (3.03% at ss_hot_rc_low), set by the replica's four fingers against the core's 24.

Ports
-----

================  ==========  ==============================================================
Port              Direction   Description
================  ==========  ==============================================================
inp, inn          input       RF input. The gates sit at about 1.0 V, so couple in through
                              the DC block.
outp, outn        output      RF output into the mixer's AC-coupled input pair. The DC level
                              is about 0.3 V below vdd, set by R_tcm (100 ohm at 3 mA).
iref              input       Reference current, 125 uA, sunk by the replica. The pin is the
                              replica's gate and sits at 0.97 to 1.01 V over the sign-off
                              corners and 0.91 to 1.05 V over the crossings, so your
                              reference source keeps at least 0.56 V across it at 1.62 V.
                              With ``en`` low it sinks the reference to vss.
cex0, cex1, cex2  input       C_ex code, binary, cex0 the LSB, static CMOS levels.
tank0, tank1      input       Tank code, binary, tank0 the LSB, static CMOS levels.
en                input       Enable, high = on, a static CMOS level. The threshold is 0.84
                              to 0.91 V (about vdd/2) and the input capacitance 23.6 to
                              23.9 fF at the three lock corners, both leaves' pins with their
                              extracted wiring (a one-off ngspice run of the extracted
                              leaves at commit 79785ad, not a committed bench).
vdd               supply      1.62 to 1.98 V.
vss               ground
================  ==========  ==============================================================

The code pins drive gates through 20 kohm inside the C_ex banks and inverters inside the tank
bank, and ``en`` drives an inverter in each of the bias block and the tank bank and two gates
of the bias block, so none draws DC current. The benches drive them all through 1 kohm.

Trimming
--------

The input resonance moves with process and MIM spread by three steps of the C_ex bank between the
sign-off corners, so every die needs its own C_ex code. The tank moves less and needs a code only to
recentre the gain. You set both codes on static pins, and the receiver keeps them in its fuses.

1. Take the predicted codes for the die's process from the model's code map (the figure below, or
   ``Model.predict_codes`` in ``lna.model``). They lie within one LSB of the best codes at every
   sign-off corner, and the C_ex code stays on codes 2 to 5 at the sign-off corners and the
   crossings.
2. At production test, set the C_ex code from a reflection measurement at the RF port. Measure S11
   across 2.40 to 2.48 GHz at each code that the model's map allows (2 to 5) and keep the code
   with the least worst-case reflection in the band. When two codes tie, keep the one nearer the
   middle of the range.
3. With that C_ex code, set the tank code. You can confirm it on the die by the received level of
   a fixed tone at 2.44 GHz, because the tank code with the highest level is the one with the
   highest gain.

The model moves neither code over -40 to 85 C at any of the three sign-off processes, so the codes
found at production test hold while the die warms up.

The received level cannot find the C_ex code. For a fixed available tone the loop current at the
input hardly changes from code to code, because the input Q is about 3, while Ct grows by about 8%
a code. The gate voltage and the output therefore fall from code 0 to code 7 at every corner, and
the highest level is always at code 0, whose worst S11 in the band is far above the -10 dB limit.
A detector of the received level, on chip or in the receiver, would walk the C_ex code down to 0
for the same reason, so a search at power-up by received level is not offered.

The table gives the received level (the differential output against the source's open-circuit
voltage at 2.44 GHz, in dB) and the worst S11 from 2.40 to 2.48 GHz (in dB) at every C_ex code,
from held-code ``sp`` runs at commit 908c334, whose circuit is that of the sign-off run (``make
received``, which writes ``doc/received_level.rst``; the table is copied from it). The tank code that the search chose is
2 at tt, 1 at ss_hot and 3 at ff_cold at every C_ex code. The level falls 0.1 to 0.9 dB a code at
every corner, so it is highest at code 0, whose worst S11 is -4.7 to -6.4 dB, while the least
reflection lies at code 3, 2 and 5.

=========  ========  ======  ============  ==========  =============  ===========
C_ex code  tt level  tt S11  ss_hot level  ss_hot S11  ff_cold level  ff_cold S11
=========  ========  ======  ============  ==========  =============  ===========
0          17.53     -5.5    16.49         -6.4        18.32          -4.7
1          17.30     -8.5    16.09         -10.9       18.18          -6.6
2          16.93     -12.9   15.49         -19.2       17.96          -9.1
3          16.44     -20.3   14.77         -14.3       17.64          -12.1
4          15.89     -16.9   14.01         -10.6       17.25          -15.7
5          15.22     -12.1   13.13         -8.1        16.79          -18.3
6          14.59     -9.6    12.32         -6.6        16.33          -14.3
7          13.97     -8.0    11.57         -5.6        15.87          -11.8
=========  ========  ======  ============  ==========  =============  ===========

The sign-off benches run the same search on the transistors over all codes
(``benches/trim_search.inc``): the eight C_ex codes on the worst S11 in the band, then the four
tank codes on the gain. A bench given a held code (``--at cex_code=N`` or ``--at tank_code=N``)
runs at that code and skips its search. The IP contains no logic, so it has no logic testbench
and no OpenROAD flow.

Model and its accuracy
----------------------

``lna.model`` is a nodal model of one half-circuit. The board (source, DC block, L_G with its
loss, the 60 fF pad and the gate resistance), the route estimates between blocks, Ls, the tank
inductors and their losses are lumped elements with the values of the netlists. The core, both
banks, the mixer input and the bias block's gate feeds enter as admittance matrices, each fitted
as Y(f) = G0 + G2 (f/f0)^2 + j 2 pi f C over 1.9 to 3.1 GHz. The core's three-port matrix (gate,
source and output) comes from a simulation of the extracted core, so Cgd, its Miller gain and
the gm of the source branch are all in it. The C_ex bank is held to its design weights,
Y(code) = Y(0) + code (Y(7) - Y(0))/7, and the tank bank likewise with its codes 0 and 3.

The trim bench (``signoff sim signoff/lna.toml trim --corner tt``) simulates the blocks at the
corner's temperature and at the far end of -40 to 85 C, and the model interpolates every fitted
figure linearly between the two. It then runs the code search on the whole amplifier and
compares:

==========================================  =========  ============  ============  ============  =============
Figure                                      Limit      tt            ss_hot        ff_cold       ss_hot_rc_low
==========================================  =========  ============  ============  ============  =============
C_ex code, model and transistors                       3, 3          2, 2          5, 5          5, 5
Tank code, model and transistors                       2, 2          1, 1          3, 3          3, 3
Code error (LSB)                            1 max      0             0             0             0
S11 minimum error, worst of 8 codes (%)     1.5 max    0.49          0.49          0.49          0.42
S11 minimum at the trimmed code (GHz)                  2.464, 2.456  2.465, 2.453  2.427, 2.425  2.411, 2.408
Gain at 2.44 GHz (dB)                                  22.5, 22.4    22.1, 22.0    22.2, 22.1    20.5, 20.4
NF at 2.44 GHz (dB)                                    2.34, 2.32    2.97, 2.98    1.75, 1.68    3.23, 3.17
==========================================  =========  ============  ============  ============  =============

Where a cell holds two figures, the first is the model's and the second the transistors'.

The worst S11 minimum error falls on code 2 at every corner. The drawn bank's units do not step
exactly on the design weights, and the model keeps to them on purpose: a bank whose units 1 and
4 are swapped then shows up as a code error of 3 LSB instead of being followed.

Noise
-----

The model's noise factor is the sum of the terms below, each the output noise of one element
referred to a 290 K source. Passive blocks make the noise of the real part of their admittance
at the simulation temperature. The core's term is its drain noise current, from a ``.noise``
run of the extracted core with gate and source at AC ground.

======================================  =======  =======  =======  =============
Term of the noise factor F - 1          tt       ss_hot   ff_cold  ss_hot_rc_low
======================================  =======  =======  =======  =============
L_G loss                                0.141    0.168    0.109    0.168
Gate resistance                         0.070    0.083    0.054    0.083
C_ex bank                               0.063    0.096    0.029    0.091
Ls loss                                 0.021    0.022    0.018    0.029
Bias feed to the gates                  0.017    0.020    0.013    0.021
Tank inductor and tank bank             0.122    0.175    0.082    0.218
Mixer input                             0.004    0.005    0.003    0.006
Input device and cascode                0.266    0.398    0.179    0.474
Induced gate noise                      0.012    0.014    0.010    0.015
Sum                                     0.715    0.983    0.497    1.104
======================================  =======  =======  =======  =============

The terms are the model's at each corner's trimmed codes, fitted in the sign-off run.

The kit's device cards have neither induced gate noise nor gate resistance, so the noise bench
and the model add both as estimates:

- Induced gate noise is a 1 ohm resistor whose noise drives 3.49 mS across gate and source of
  each input device (delta = 2, uncorrelated with the drain noise). The transconductance is
  that of tt's operating point with margin, since ``make sizing`` gives 3.38 mS. It is
  held at every corner, where the device's own gm would give less, so the figure is about
  0.1 dB pessimistic away from tt.
- Gate resistance is 5 ohm in series with each gate. ``make sizing`` estimates 3.8 ohm for the
  drawn device (24 fingers of 2 um with two poly contacts at each end).

At -40 C ngspice gives NaN channel noise for the C_ex switches that are on (Vds = 0), and its
``.noise`` analysis leaves those terms out of the total. The noise bench and the trim bench count
the terms that are not finite and name their devices in their post logs. At ff_cold that is 20
terms, all of them switch devices of the two C_ex banks, and the bench reads NF 1.68 dB. The same
deck at -39 C (``signoff sim signoff/lna.toml noise --corner ff_cold --at temp=-39 --samples 0``
at commit 79785ad) has every term finite and reads 1.69 dB, so the terms left out are worth about
0.01 dB with the temperature step.

Compression and stability
-------------------------

The transistors compress at -13.0 dBm at tt, 9.0 dB above the limit. The model's estimate is
-15.0 dBm, the input level at which the input device's cubic law takes 1 dB off its gm. Its
other limit, the output reaching the cascode's knee, lies about 6 dB higher. The model is
pessimistic by about 2 dB because it treats the device as memoryless at its gate.

The stability factor stays above 1 from 0.1 to 10 GHz in both modes. In differential mode the
feedback ratio abs(S12 S21)/(1 - abs(S11)^2 - abs(S22 - D S11*)) is 0.06 or less. In common mode
it rises to 0.73 to 0.75 at 10 GHz, over the design's budget of 0.5, while mu stays at 1.13 or
more. At 10 GHz the common-mode input is nearly lossless (abs(S11) of 0.99 behind L_G), so the
ratio's denominator is small, and the feedback returns through the vss bond wire, which the
core's common-mode current shares with the input's return. The benches take 1 nH for each bond.
Keep the vss bond as short as your package allows, or use two: with vss held at the board's
ground, a one-off run at tt reads a ratio of 0.06 (``doc/failures.rst``).

Power and reference budget
--------------------------

=================================  ==========  ==========  ==========
Current at tt, 1.8 V               Supply      Reference   Power
=================================  ==========  ==========  ==========
Core, both sides                   3.00 mA                 5.40 mW
Bias block (its own bench)         0.11 mA                 0.20 mW
Tank bank holds and the rest       0.04 mA                 0.07 mW
Replica, through ``iref``                      0.125 mA    0.23 mW
Total                              3.15 mA     0.125 mA    5.90 mW
=================================  ==========  ==========  ==========

The core and total currents are those of the ``tran`` bench. The bias block's supply current,
which feeds the vcas branch, the start-up inverter and nothing else, is 0.113 mA in its own bench
at 125 uA (``signoff run signoff/lna_bias.toml`` at commit 79785ad), and the tank row is what is
left. The reference power is counted at the supply voltage, as the benches' reference source is
tied to vdd. The whole power is 5.01 mW at ss_hot, 6.82 mW at ff_cold and 4.95 mW at
ss_hot_rc_low. With ``en`` low the IP draws 0.034 uA or less (section Power-down).

Layout
------

================================  ==================  ===========  =========
Block                             Size                Area         Wiring
================================  ==================  ===========  =========
``lna_core``                      33.3 x 18.5 um      615 um2      117 fF
``lna_cex_bank``, one per side    41.7 x 67.6 um      2835 um2     163 fF
``lna_tank_bank``                 45.0 x 156.2 um     7036 um2     488 fF
``lna_bias``                      138.4 x 152.1 um    21075 um2    1869 fF
================================  ==================  ===========  =========

All four blocks are drawn by Magic scripts (``make layout``) from the kit's generators, and each
passes DRC and LVS in its own sign-off configuration. The sizes are those that ``make layout``
prints and the areas those of each block's ``signoff run`` at commit 79785ad. The wiring column
is the sum of the extracted wire capacitors (``signoff extract`` at the same commit). The tank
bank puts 86.3 fF on outp and 86.9 fF on outn, and the bias block 283 fF on vcas and 124 fF on
iref. The inductors are off the drawn blocks: L_G is off-chip, and Ls and the tank inductors are
lumped models with a Q of 10. The blocks are not yet placed as one macro, so the routes between
them are estimates.

Figures
-------

.. figure:: datasheet_s11_codes.png

   Differential S11 at tt for each C_ex code, from the transistor sweeps of the trim bench with
   the tank at its trimmed code. The search picks code 3, whose worst point across 2.40 to 2.48
   GHz is -20.3 dB. From ``signoff run signoff/lna.toml`` at commit 79785ad, 2026-12-25, drawn by
   ``make datasheet``.

.. figure:: datasheet_temperature.png

   Noise figure (290 K source) and voltage gain at 2.44 GHz from -40 to 85 C, from the model
   fitted to each corner's blocks, at the codes that the model predicts at each temperature.
   Circles are the transistor figures at each corner's own temperature. Over the range the model
   gives 1.75 to 2.97 dB of noise figure and 21.5 to 22.9 dB of gain. The blocks were simulated
   at tt -40 to 27 C, ss_hot -40 to 85 C, ff_cold -40 to 85 C, and the model extrapolates
   linearly beyond them. From ``signoff run signoff/lna.toml`` at commit 79785ad, 2026-12-25,
   drawn by ``lna.datasheet``, which ``make datasheet`` runs.

.. figure:: datasheet_codes.png

   C_ex and tank codes that the model predicts from -40 to 85 C for each corner's process, supply
   and reference, with the lines offset slightly to stay apart. The model keeps one pair of codes
   for each corner across the whole range. Circles are the codes of the transistor search at each
   corner's own temperature (tt 3 and 2, ss_hot 2 and 1, ff_cold 5 and 3), which the model
   matches at every corner. From ``signoff run signoff/lna.toml`` at commit 79785ad, 2026-12-25,
   drawn by ``lna.datasheet``, which ``make datasheet`` runs.

.. figure:: datasheet_stability.png

   Stability factor mu and feedback ratio of the amplifier from 0.1 to 10 GHz in differential
   mode (100 ohm) and common mode (25 ohm), at tt, ss_hot, ff_cold. The least mu is 1.0070 in
   differential mode (ss_hot) and 1.130 in common mode (ss_hot). From ``signoff run
   signoff/lna.toml`` at commit 79785ad, 2026-12-25, drawn by ``lna.datasheet``, which ``make
   datasheet`` runs.

.. figure:: datasheet_compression.png

   Differential output amplitude at 2.44 GHz into the mixer load against the available input
   power, from the transient sweep at tt with the trimmed codes. The gain against the source's
   open-circuit voltage is 16.4 dB at -40 dBm, and it falls by 1 dB at an input of -13.0 dBm.
   From ``signoff run signoff/lna.toml`` at commit 79785ad, 2026-12-25, drawn by
   ``lna.datasheet``, which ``make datasheet`` runs.

.. figure:: layout_lna_core.png

   ``lna_core``, drawn by ``layout/lna_core.tcl`` and rendered by ``make datasheet``
   (``lna.layout_png``).

.. figure:: layout_lna_cex_bank.png

   ``lna_cex_bank``, drawn by ``layout/lna_cex_bank.tcl`` and rendered the same way.

.. figure:: layout_lna_tank_bank.png

   ``lna_tank_bank``, drawn by ``layout/lna_tank_bank.tcl`` and rendered the same way: 45.0 x
   156.2 um, 7036 um2.

.. figure:: layout_lna_bias.png

   ``lna_bias``, drawn by ``layout/lna_bias.tcl`` and rendered the same way: 138.4 x 152.1 um,
   21075 um2.
