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
1d2a51f (2026-12-24), unless it names another run, with all four blocks (the core, both C_ex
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
Source                     100 ohm differential, through a 10 pF DC block and an
                           off-chip 13.3 nH L_G (Q of 30) per side
Load                       the mixer's input pair, AC coupled
=========================  =====================================================

The amplifier draws 1.5 mA per side, 12 times the reference current. The gates are biased
through the IP, so the DC block must stay on the board.

The bias block starts by itself from zero: an inverter that senses vcas turns a start-up device
on while vcas is under about 1 V. With vdd ramped in 100 ns, or with the reference arriving 1 us
after the supply, the core current comes within 3% of 12 times the reference 4.9 to 6.2 us after
the reference arrives (the ``startup`` deck at the three corners), and ends within 1.43% of it
with vcas within 0.01 mV of its operating point. Most of that time is the board's 10 pF DC blocks
charging through the 100 kohm gate feeds, so allow about 7 us after the reference before the
first reception.

Performance
-----------

All rows hold after trim. The sign-off corners are tt (1.8 V, 27 C), ss_hot (slow devices, high
resistors and MIM, 1.62 V, 85 C, reference 5% low) and ff_cold (fast, low, 1.98 V, -40 C,
reference 5% high).

======================================  ============  =========  =========  =========
Figure                                  Limit         tt         ss_hot     ff_cold
======================================  ============  =========  =========  =========
S11, worst in 2.40 to 2.48 GHz          -10 dB        -20.9 dB   -19.6 dB   -18.7 dB
Voltage gain at 2.44 GHz                10 dB min     22.3 dB    21.9 dB    22.1 dB
Noise figure at 2.44 GHz (290 K)        4.5 dB max    2.35 dB    3.01 dB    1.71 dB
mu, differential, 0.1 to 10 GHz         above 1       1.0082     1.0070     1.0078
mu, common mode, 0.1 to 10 GHz          above 1       1.183      1.136      1.195
Input 1 dB compression                  -22 dBm min   -13.3 dBm  -13.7 dBm  -13.6 dBm
Supply power, reference included        12 mW at tt   5.92 mW    5.03 mW    6.80 mW
Trimmed codes (C_ex, tank)                            3, 2       2, 1       5, 3
======================================  ============  =========  =========  =========

With eight fixed-seed mismatch samples at tt and one code for both sides, S11 is -20.7 dB or
better and NF 2.39 dB or better. The compression row is a transient on the extracted blocks,
which is stricter than the specification's schematic transient. The schematic reads -12.1,
-13.8 and -14.3 dBm at tt, ss_hot and ff_cold (``signoff sim signoff/lna.toml p1db --corner
CORNER --schematic --samples 0`` at commit 651d2fa, whose circuit is that of the sign-off run).
Without the drawn blocks' wiring the schematic trims to C_ex codes 5, 4 and 7, because the bank
is centred on the extracted blocks. ``make crossings`` reruns the short benches at nine more
combinations of the ranges, and every row holds there (``doc/crossings.rst``).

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
                              corners and 0.92 to 1.06 V over the crossings, so your
                              reference source keeps at least 0.56 V across it at 1.62 V.
cex0, cex1, cex2  input       C_ex code, binary, cex0 the LSB, static CMOS levels.
tank0, tank1      input       Tank code, binary, tank0 the LSB, static CMOS levels.
vdd               supply      1.62 to 1.98 V.
vss               ground
================  ==========  ==============================================================

The code pins drive gates through 20 kohm inside the C_ex banks and inverters inside the tank
bank, so they draw no DC current. The benches drive them through 1 kohm.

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
from held-code ``sp`` runs at commit e37776b (``make received``, which writes
``doc/received_level.rst``; the table is copied from it). The tank code that the search chose is
2 at tt, 1 at ss_hot and 3 at ff_cold at every C_ex code. The level falls 0.1 to 0.9 dB a code at
every corner, so it is highest at code 0, whose worst S11 is -4.7 to -6.6 dB, while the least
reflection lies at code 3, 2 and 5.

=========  ========  ======  ============  ==========  =============  ===========
C_ex code  tt level  tt S11  ss_hot level  ss_hot S11  ff_cold level  ff_cold S11
=========  ========  ======  ============  ==========  =============  ===========
0          17.40     -5.6    16.30         -6.6        18.22          -4.7
1          17.17     -8.6    15.90         -11.1       18.09          -6.6
2          16.80     -13.1   15.29         -19.6       17.88          -9.1
3          16.31     -20.9   14.57         -14.0       17.57          -12.1
4          15.75     -16.5   13.81         -10.4       17.18          -15.7
5          15.08     -11.9   12.93         -8.0        16.72          -18.7
6          14.44     -9.4    12.12         -6.5        16.27          -14.5
7          13.82     -7.9    11.37         -5.5        15.80          -11.9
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

==========================================  =========  ============  ============  ============
Figure                                      Limit      tt            ss_hot        ff_cold
==========================================  =========  ============  ============  ============
C_ex code, model and transistors                       3, 3          2, 2          5, 5
Tank code, model and transistors                       2, 2          1, 1          3, 3
Code error (LSB)                            1 max      0             0             0
S11 minimum error, worst of 8 codes (%)     1.5 max    0.49          0.48          0.45
S11 minimum at the trimmed code (GHz)                  2.460, 2.452  2.460, 2.448  2.428, 2.426
Gain at 2.44 GHz (dB)                                  22.4, 22.3    22.0, 21.9    22.2, 22.1
NF at 2.44 GHz (dB)                                    2.38, 2.35    3.01, 3.01    1.78, 1.71
==========================================  =========  ============  ============  ============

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

======================================  =======  =======  =======
Term of the noise factor F - 1          tt       ss_hot   ff_cold
======================================  =======  =======  =======
L_G loss                                0.141    0.168    0.109
Gate resistance                         0.070    0.083    0.054
C_ex bank                               0.063    0.096    0.029
Ls loss                                 0.021    0.022    0.018
Bias feed to the gates                  0.017    0.020    0.013
Tank inductor and tank bank             0.126    0.182    0.085
Mixer input                             0.004    0.006    0.003
Input device and cascode                0.275    0.411    0.186
Induced gate noise                      0.012    0.014    0.010
Sum                                     0.729    1.002    0.508
======================================  =======  =======  =======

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
terms, all of them switch devices of the two C_ex banks, and the bench reads NF 1.71 dB. The same
deck at -39 C (``signoff sim signoff/lna.toml noise --corner ff_cold --at temp=-39 --samples 0``
at commit 651d2fa, whose circuit is that of the sign-off run) has every term finite and reads
1.72 dB, so the terms left out are worth about 0.01 dB with the temperature step.

Compression and stability
-------------------------

The transistors compress at -13.3 dBm at tt, 8.7 dB above the limit. The model's estimate is
-15.1 dBm, the input level at which the input device's cubic law takes 1 dB off its gm. Its
other limit, the output reaching the cascode's knee, lies about 6 dB higher. The model is
pessimistic by about 1.8 dB because it treats the device as memoryless at its gate.

The stability factor stays above 1 from 0.1 to 10 GHz in both modes. In differential mode the
feedback ratio abs(S12 S21)/(1 - abs(S11)^2 - abs(S22 - D S11*)) is 0.04 or less. In common mode
it rises to 0.71 to 0.73 at 10 GHz, over the design's budget of 0.5, while mu stays at 1.13 or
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
Bias block (its own bench)         0.12 mA                 0.22 mW
Tank bank holds and the rest       0.04 mA                 0.07 mW
Replica, through ``iref``                      0.125 mA    0.23 mW
Total                              3.16 mA     0.125 mA    5.92 mW
=================================  ==========  ==========  ==========

The core and total currents are those of the ``tran`` bench. The bias block's supply current,
which feeds the vcas branch, the start-up inverter and nothing else, is 0.123 mA in its own bench
at 125 uA (``signoff run signoff/lna_bias.toml`` at commit 651d2fa), and the tank row is what is
left. The reference power is counted at the supply voltage, as the benches' reference source is
tied to vdd. The whole power is 5.03 mW at ss_hot and 6.80 mW at ff_cold.

Layout
------

================================  ==================  ===========  =========
Block                             Size                Area         Wiring
================================  ==================  ===========  =========
``lna_core``                      33.3 x 18.5 um      615 um2      117 fF
``lna_cex_bank``, one per side    41.7 x 67.6 um      2835 um2     163 fF
``lna_tank_bank``                 45.0 x 156.2 um     7036 um2     456 fF
``lna_bias``                      138.4 x 152.1 um    21075 um2    1833 fF
================================  ==================  ===========  =========

All four blocks are drawn by Magic scripts (``make layout``) from the kit's generators, and each
passes DRC and LVS in its own sign-off configuration. The sizes are those that ``make layout``
prints and the areas those of each block's ``signoff run`` at commit 651d2fa. The wiring column is
the sum of the extracted wire capacitors (``signoff extract``; core and bank at commit 8a1b2d6,
tank bank and bias block at commit 651d2fa). The tank bank puts 86.3 fF on each of outp and outn,
and the bias block 281 fF on vcas and 121 fF on iref. The inductors are off the drawn blocks: L_G
is off-chip, and Ls and the tank inductors are lumped models with a Q of 10. The blocks are not
yet placed as one macro, so the routes between them are estimates.

Figures
-------

.. figure:: datasheet_s11_codes.png

   Differential S11 at tt for each C_ex code, from the transistor sweeps of the trim bench with
   the tank at its trimmed code. The search picks code 3, whose worst point across 2.40 to 2.48
   GHz is -20.9 dB. From ``signoff run signoff/lna.toml`` at commit 1d2a51f, 2026-12-24, drawn by
   ``make datasheet``.

.. figure:: datasheet_temperature.png

   Noise figure (290 K source) and voltage gain at 2.44 GHz from -40 to 85 C, from the model
   fitted to each corner's blocks, at the codes that the model predicts at each temperature.
   Circles are the transistor figures at each corner's own temperature. Over the range the model
   gives 1.78 to 3.01 dB of noise figure and 21.4 to 22.8 dB of gain. The blocks were simulated
   at tt -40 to 27 C, ss_hot -40 to 85 C, ff_cold -40 to 85 C, and the model extrapolates
   linearly beyond them. From ``signoff run signoff/lna.toml`` at commit 1d2a51f, 2026-12-24,
   drawn by ``lna.datasheet``, which ``make datasheet`` runs.

.. figure:: datasheet_codes.png

   C_ex and tank codes that the model predicts from -40 to 85 C for each corner's process, supply
   and reference, with the lines offset slightly to stay apart. The model keeps one pair of codes
   for each corner across the whole range. Circles are the codes of the transistor search at each
   corner's own temperature (tt 3 and 2, ss_hot 2 and 1, ff_cold 5 and 3), which the model
   matches at every corner. From ``signoff run signoff/lna.toml`` at commit 1d2a51f, 2026-12-24,
   drawn by ``lna.datasheet``, which ``make datasheet`` runs.

.. figure:: datasheet_stability.png

   Stability factor mu and feedback ratio of the amplifier from 0.1 to 10 GHz in differential
   mode (100 ohm) and common mode (25 ohm), at tt, ss_hot, ff_cold. The least mu is 1.0070 in
   differential mode (ss_hot) and 1.136 in common mode (ss_hot). From ``signoff run
   signoff/lna.toml`` at commit 1d2a51f, 2026-12-24, drawn by ``lna.datasheet``, which ``make
   datasheet`` runs.

.. figure:: datasheet_compression.png

   Differential output amplitude at 2.44 GHz into the mixer load against the available input
   power, from the transient sweep at tt with the trimmed codes. The gain against the source's
   open-circuit voltage is 16.3 dB at -40 dBm, and it falls by 1 dB at an input of -13.3 dBm.
   From ``signoff run signoff/lna.toml`` at commit 1d2a51f, 2026-12-24, drawn by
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
