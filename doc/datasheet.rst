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
cc4ae20 (2026-12-25), which reads SIGNOFF PASS, with the whole IP but its inductors (the core,
both C_ex banks, the bias block, the tank bank and the routes between them, drawn as one macro,
``lna_macro``) simulated from its flat extracted layout (capacitance only). The inductors are
lumped models. Figures marked "model" come from ``lna.model``, fitted in the same run to block
simulations of the extracted leaves at each corner, with the routes taken from the macro's
extraction.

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
Bonds                      ``vss_rf`` on one bond, ``vdd`` and ``vss`` on three
                           each (section Layout)
=========================  =====================================================

The amplifier draws 1.5 mA per side, 12 times the reference current. The gates are biased
through the IP, so the DC block must stay on the board.

The bias block starts by itself from zero and has one operating point. Four fingers of the
mirror that feeds vcas are held against a long nfet on the replica's gate, which carries a
quarter to a third of what they carry when biased. While the vcas branch carries less than that, a start-up
pfet drives it up. Above it the branch rises by itself and the pfet is off, so the start-up
depends on currents, not on a threshold voltage that moves with temperature and supply.

The ``startup`` deck runs four sequences from zero at the four sign-off corners: vdd and the
reference together in 100 ns, the reference 1 us late, both ramped together over 10 us, and the
reference 10 us after a 100 ns supply ramp. The core current comes within 3% of its final value
4.5 to 6.0 us after the reference arrives, and ends within 1.95% of 12 times the reference with
vcas within 0.010 mV of its operating point. The same four sequences run over 30 fixed-seed
mismatch samples with slow devices at -40 C and 1.62 V, high passives and the reference 5% low.
Every die starts, ending within 1.1 to 13.8% of 12 times the reference (the mismatch spread of
section Performance) and within 0.050% of its own 100 ns start-up (rows ``startup_mismatch``
and ``startup_sequence_mismatch``). The deck's DC operating point lands on the biased state
for every one of those dies too (vcas 1.37 to 1.47 V).

Outside CI, ``benches/startup_sweep.spice`` runs one sequence against a 100 ns start of the same
die (``signoff sim crossings/lna.toml startup_sweep`` with the sequence set by ``--at``, at
commit cc4ae20 and, for the ``en`` cycle, at 15d437e, where ``en`` falls in 10 ns and rises over
``en_edge``). At the four sign-off corners and the eight crossings, every run ends within 2.03% of
12 times the reference and within 0.10% of its own 100 ns start for these sequences:

- vdd and the reference ramped together over 100 ns, 10 us, 100 us and 1 ms
  (``--samples 0 --at supply_ramp=100n,10u,100u,1m``);
- the reference 100 ns, 1 us, 10 us, 100 us and 1 ms after a 100 ns supply ramp
  (``--samples 0 --at supply_ramp=100n --at ref_delay=100n,1u,10u,100u,1m``);
- ``en`` held low for 10 us from the running state and raised in 10 ns or over 50 us
  (``--samples 0 --at en_low=10u --at en_edge=10n,50u``);
- vdd and the reference's supply dipped to 0.6 V for 3 us (``--samples 0 --at dip=1``).

Over 60 mismatch samples at ss, -40 C and 1.62 V (``--corner ss_cold_1v62 --samples 60``), the
ramps of 10 us and 1 ms, the reference 10 us and 100 us late, the ``en`` cycle with a 50 us rise
and the supply dip each end within 0.071% of the same die's 100 ns start. With the reference fed
from a PMOS mirror on the reference's supply in place of the board's ideal source (a one-off
copy of the sweep deck, 60 samples, 10 us ramp, same commit), every die ends within 0.026%.

Most of the start-up time is the board's 10 pF DC blocks charging through the 100 kohm gate
feeds, so allow about 7 us after the reference before the first reception.

Power-down
----------

Pull ``en`` low to switch the IP off. The mirror's PMOS gate then goes to vdd, vcas and the
replica's gate go to vss, the start-up pfet is held off, and the tank bank's bit inverters hold
their dividers at vss. The 100 kohm gate feeds pull the input devices' gates low from the
``iref`` side, so no device is added on ``inp`` or ``inn`` and the input devices cannot leak
through their cascodes. No node floats, and the C_ex banks need nothing, because their hold
resistors carry no DC current.

If your reference stays on while the IP is off, the ``iref`` pin sinks it to vss and sits at 17
to 35 mV. If you switch the reference off too, the pin falls to vss through the device that
sinks it. Either way the pin stays between vss and vdd.

The ``power_down`` deck holds ``en`` low for 5 us and raises it again, with the codes at 3 and 2.
The settling time is to within 3% of the core current's final value.

=====================================================  ==========  ========  ========  ========  =============
Figure                                                 Limit       tt        ss_hot    ff_cold   ss_hot_rc_low
=====================================================  ==========  ========  ========  ========  =============
vdd pin current with ``en`` low, reference on (uA)                 0.010     0.091     0.055     0.0088
vdd pin current with ``en`` low, reference off (uA)                0.0004    0.010     0.0039    0.0048
Off current, worst of the two (uA)                     1 max       0.010     0.091     0.055     0.0088
Core current error 10 us after ``en`` rises (%)        3 max       0.84      0.06      1.78      0.02
Time to within 3% after ``en`` rises (us)                          5.4       5.8       4.7       4.5
``iref`` pin with ``en`` low, reference on (mV)                    25        35        17        35
=====================================================  ==========  ========  ========  ========  =============

The leakage is largest at the fast, hot end, which no sign-off corner holds: ``make crossings``
runs the same deck at eight more corners, and the off current there is 0.103 uA or less (ff,
85 C, 1.98 V, reference off), with the core current within 3% of its final value 4.8 to 6.1 us
after ``en`` rises (``doc/crossings.rst``, commit cc4ae20). Held off under a -22 dBm tone, no
MOS has more than the supply plus 0.0068 V (tt) or 0.0072 V (ff_cold) across two of its
terminals (``signoff sim signoff/lna.toml stress --corner tt,ff_cold --at en_on=0`` at commit
fd2bcf9), so the IP stands the same input off as on.

Over 8 mismatch samples at tt, ff_cold and ss_hot_rc_low (the deck with sampled copies of its
rows, run outside CI at commit 960b1ab, on the four leaves before the macro was drawn), the off
current stayed at 0.034 uA or less and the settling time moved by under 0.1 us. The core current
at the end of the wake-up then lay up to 7.9% from 12 times the reference (ff_cold), which is the
core current's own mismatch spread, the same as in steady operation (section Performance).

Performance
-----------

All rows hold after trim. The sign-off corners are tt (1.8 V, 27 C), ss_hot (slow devices, high
resistors and MIM, 1.62 V, 85 C, reference 5% low), ff_cold (fast, low, 1.98 V, -40 C,
reference 5% high) and ss_hot_rc_low (as ss_hot with low resistors and MIM), where the input
devices have the least room.

======================================  ============  =========  =========  =========  =============
Figure                                  Limit         tt         ss_hot     ff_cold    ss_hot_rc_low
======================================  ============  =========  =========  =========  =============
S11, worst in 2.40 to 2.48 GHz          -10 dB        -21.0 dB   -18.3 dB   -16.6 dB   -21.1 dB
Voltage gain at 2.44 GHz                10 dB min     22.5 dB    22.0 dB    22.2 dB    21.2 dB
Noise figure at 2.44 GHz (290 K)        4.5 dB max    2.35 dB    3.02 dB    1.71 dB    3.03 dB
mu, differential, 0.1 to 10 GHz         above 1       1.0082     1.0070     1.0079     1.0127
mu, common mode, 0.1 to 10 GHz          above 1       1.597      1.471      1.710      1.673
Input 1 dB compression                  -22 dBm min   -13.1 dBm  -13.5 dBm  -13.4 dBm  -14.2 dBm
Supply power, reference included        12 mW at tt   5.90 mW    5.01 mW    6.81 mW    4.95 mW
Trimmed codes (C_ex, tank)                            3, 2       2, 1       5, 3       4, 3
======================================  ============  =========  =========  =========  =============

With eight fixed-seed mismatch samples at tt and one code for both sides, S11 is -20.6 dB or
better and NF 2.39 dB or better. The compression row is a transient on the extracted macro,
which is stricter than the specification's schematic transient. The schematic reads -11.3,
-12.4, -14.0 and -13.5 dBm at tt, ss_hot, ff_cold and ss_hot_rc_low (``signoff sim
signoff/lna.toml p1db --corner CORNER --schematic --samples 0`` at commit fd2bcf9). Without the
drawn wiring the schematic trims to C_ex codes 6, 4, 7 and 7, because the bank is centred on the
extracted macro. ``make crossings`` reruns the short benches at eight more combinations of the
ranges, and every row holds there (``doc/crossings.rst``).

The bias holds over mismatch too. Over eight fixed-seed samples the PMOS that feeds vcas keeps
0.086 to 0.167 V over abs(Vdsat) at ss_hot, and the input devices and cascodes keep 0.179 to
0.225 V over Vdsat at ss_hot_rc_low (rows of 0.05 and 0.15 V). The core current per side in the
same samples lies within -4.7% to +4.3% of 12 times the reference at ss_hot, with a sigma of
3.28% (3.41% at ss_hot_rc_low), set by the replica's four fingers against the core's 24. Over
30 samples at -40 C the start-up's dies end within 1.1 to 13.8% of it (section Operating
conditions).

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
                              to 0.91 V (about vdd/2, a one-off DC sweep of the extracted
                              leaves at commit 79785ad, whose enable inverters are unchanged).
                              Both leaves' pins with their extracted wiring take 9.6 to
                              9.9 fF with ``en`` high and 11.6 to 11.8 fF with it low at the
                              three lock corners (a one-off 1 MHz AC run of the extracted
                              leaves at commit cc4ae20, not a committed bench), and the
                              macro's route adds 43.7 fF.
vdd               supply      1.62 to 1.98 V, on three bonds.
vss               ground      Ground of the bias block and the tank bank, on three bonds.
vss_rf            ground      Ground of the core, both C_ex banks and R_cm, inside the
                              substrate cut, on a bond of its own.
================  ==========  ==============================================================

The code pins drive gates through 20 kohm inside the C_ex banks and inverters inside the tank
bank, and ``en`` drives an inverter in each of the bias block and the tank bank and two gates
of the bias block, so none draws DC current. The benches drive them all through 1 kohm. The C_ex
code pins carry 25.1, 33.2 and 27.7 fF of route in the macro, and each tank code pin 0.9 fF.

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

The model moves neither code over -40 to 85 C at the tt and ss_hot processes. At the ff_cold
process it prefers C_ex code 5 below about 7 C and code 4 above, where the two codes lie close:
at -40 C code 4 reads -19.0 dB and code 5 -16.6 dB of worst S11 in the band (held-code runs, the
table below). Either code holds the S11 row there, so the code found at production test holds
while the die warms up or cools down.

The received level cannot find the C_ex code. For a fixed available tone the loop current at the
input hardly changes from code to code, because the input Q is about 3, while Ct grows by about 8%
a code. The gate voltage and the output therefore fall from code 0 to code 7 at every corner, and
the highest level is always at code 0, whose worst S11 in the band is far above the -10 dB limit.
A detector of the received level, on chip or in the receiver, would walk the C_ex code down to 0
for the same reason, so a search at power-up by received level is not offered.

The table gives the received level (the differential output against the source's open-circuit
voltage at 2.44 GHz, in dB) and the worst S11 from 2.40 to 2.48 GHz (in dB) at every C_ex code,
from held-code ``sp`` runs at commit 15d437e, whose circuit is that of the sign-off run (``make
received``, which writes ``doc/received_level.rst``; the table is copied from it). The tank code
that the search chose is 2 at tt, 1 at ss_hot and 3 at ff_cold at every C_ex code. The level
falls 0.2 to 0.9 dB a code at every corner, so it is highest at code 0, whose worst S11 is -5.4
to -7.4 dB, while the least reflection lies at code 3, 2 and 4. At ff_cold the search of the
sign-off benches keeps code 5 (-16.6 dB), because it ranks the C_ex codes at tank code 2 before
it moves the tank to 3; a production test that measures S11 with the tank code already set
takes code 4 there (-19.0 dB).

=========  ========  ======  ============  ==========  =============  ===========
C_ex code  tt level  tt S11  ss_hot level  ss_hot S11  ff_cold level  ff_cold S11
=========  ========  ======  ============  ==========  =============  ===========
0          17.64     -6.3    16.54         -7.4        18.49          -5.4
1          17.32     -9.7    16.05         -12.5       18.28          -7.6
2          16.88     -15.1   15.37         -18.3       18.00          -10.5
3          16.35     -21.0   14.61         -12.5       17.64          -14.2
4          15.76     -14.7   13.82         -9.6        17.21          -19.0
5          15.07     -11.0   12.94         -7.5        16.71          -16.6
6          14.42     -8.8    12.13         -6.2        16.23          -13.0
7          13.80     -7.5    11.39         -5.3        15.75          -10.9
=========  ========  ======  ============  ==========  =============  ===========

The sign-off benches run the same search on the transistors over all codes
(``benches/trim_search.inc``): the eight C_ex codes on the worst S11 in the band, then the four
tank codes on the gain. A bench given a held code (``--at cex_code=N`` or ``--at tank_code=N``)
runs at that code and skips its search. The IP contains no logic, so it has no logic testbench
and no OpenROAD flow.

Model and its accuracy
----------------------

``lna.model`` is a nodal model of one half-circuit. The board (source, DC block, L_G with its
loss, the 60 fF pad and the gate resistance), the routes between the leaves, Ls, the tank
inductors and their losses are lumped elements with the values of the netlists. The core, both
banks, the mixer input and the bias block's gate feeds enter as admittance matrices, each fitted
as Y(f) = G0 + G2 (f/f0)^2 + j 2 pi f C over 1.9 to 3.1 GHz. The core's three-port matrix (gate,
source and output) comes from a simulation of the extracted core, so Cgd, its Miller gain and
the gm of the source branch are all in it. The C_ex bank is held to its design weights,
Y(code) = Y(0) + code (Y(7) - Y(0))/7, and the tank bank likewise with its codes 0 and 3.

The trim bench (``signoff sim signoff/lna.toml trim --corner tt``) lists the four leaves and the
macro, so it gets each one's own extraction. It simulates the leaves at the corner's temperature
and at the far end of -40 to 85 C, and the model interpolates every fitted figure linearly
between the two. The routes come from the macro's extraction: at each of inp, inn, srcp, srcn,
outp and outn, the sum of every capacitor on the net less the leaves' own at the pins joined
there, 13.0, 11.1, 2.0, 1.9, 10.8 and 10.4 fF, and the half-circuit takes the mean of the two
sides. Each fF on a gate moves the S11 minimum by about 0.13%: 20 fF moves it 2.7% at code 3 on
the extracted leaves at tt (a test on the trim run's block files). The bench then runs the code
search on the whole amplifier and compares:

==========================================  =========  ============  ============  ============  =============
Figure                                      Limit      tt            ss_hot        ff_cold       ss_hot_rc_low
==========================================  =========  ============  ============  ============  =============
C_ex code, model and transistors                       3, 3          2, 2          5, 5          4, 4
Tank code, model and transistors                       2, 2          1, 1          3, 3          3, 3
Code error (LSB)                            1 max      0             0             0             0
S11 minimum error, worst of 8 codes (%)     1.5 max    0.73          0.67          0.79          0.61
S11 minimum at the trimmed code (GHz)                  2.440, 2.426  2.440, 2.424  2.408, 2.400  2.446, 2.442
Gain at 2.44 GHz (dB)                                  22.6, 22.5    22.3, 22.0    22.3, 22.2    21.3, 21.2
NF at 2.44 GHz (dB)                                    2.38, 2.35    3.02, 3.02    1.78, 1.71    3.06, 3.03
==========================================  =========  ============  ============  ============  =============

Where a cell holds two figures, the first is the model's and the second the transistors'.

The worst S11 minimum error falls on code 2 at every corner. The drawn bank's units do not step
exactly on the design weights, and the model keeps to them on purpose: a bank whose units 1 and
4 are swapped then shows up as a code error of 3 LSB instead of being followed. The error was
0.42 to 0.49% on the leaves with the 5 fF estimates (commit 79785ad) and is 0.61 to 0.79% on the
macro. At the trimmed codes the model's minimum lies above the transistors' at every corner.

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
C_ex bank                               0.062    0.095    0.029    0.081
Ls loss                                 0.019    0.021    0.017    0.026
Bias feed to the gates                  0.017    0.020    0.013    0.021
Tank inductor and tank bank             0.122    0.177    0.083    0.197
Mixer input                             0.004    0.005    0.003    0.006
Input device and cascode                0.281    0.419    0.190    0.425
Induced gate noise                      0.012    0.014    0.010    0.015
Sum                                     0.729    1.003    0.508    1.021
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
terms, all of them switch devices of the two C_ex banks, and the bench reads NF 1.71 dB. The same
deck at -39 C (``signoff sim signoff/lna.toml noise --corner ff_cold --at temp=-39 --samples 0``
at commit fd2bcf9) has every term finite and reads 1.72 dB, so the terms left out are worth about
0.01 dB with the temperature step.

Compression and stability
-------------------------

The transistors compress at -13.1 dBm at tt, 8.9 dB above the limit. The model's estimate is
-15.0 dBm, the input level at which the input device's cubic law takes 1 dB off its gm. Its
other limit, the output reaching the cascode's knee, lies about 6 dB higher. The model is
pessimistic by about 2 dB because it treats the device as memoryless at its gate.

The stability factor stays above 1 from 0.1 to 10 GHz in both modes on the board. In
differential mode the feedback ratio abs(S12 S21)/(1 - abs(S11)^2 - abs(S22 - D S11*)) is 0.065
or less. In common mode it is 0.22 to 0.25 at the board and 0.26 to 0.29 with the ports at the
IP's pins, under the design's budget of 0.5, and mu_cm is 1.47 or more.

=====================================================  ========  ========  ========  =============
Figure from ``stab``                                   tt        ss_hot    ff_cold   ss_hot_rc_low
=====================================================  ========  ========  ========  =============
Common-mode feedback ratio, board                      0.244     0.247     0.220     0.246
Common-mode feedback ratio, ports at the IP's pins     0.286     0.288     0.260     0.291
mu, common mode, ports at the IP's pins                1.581     1.459     1.646     1.661
mu, differential, ports at the IP's pins               1.0081    1.0068    1.0075    -1.0084
Least phase of the common-mode source return (deg)     1.8       1.5       2.3       2.2
=====================================================  ========  ========  ========  =============

The source return is the common-mode impedance from srcp to the board's ground with the IP off
and each gate made to follow its source, so that C_ex and Cgs carry none of the test current. It
holds Ls, R_cm, the source nodes' other capacitance and the bonds, and it must stay inductive
(the row ``cm_source_return``); its least phase lies at 0.1 GHz, where R_cm dominates. It needs
the package grounds of section Layout. With one bond each for vdd and vss, the supply island
resonated against its bonds near 9.2 GHz, the extraction coupled it to ``vss_rf`` through about
47 fF, and the return turned capacitive at 10 GHz with a ratio of 0.59 (``doc/failures.rst``).

With the ports at the IP's pins and no series inductor, the differential input at
ss_hot_rc_low reflects slightly more than it receives from 9.5 to 10 GHz (abs(Sdd11) up to
1.008), so mu falls under 1 there. On the board, with L_G and the DC block, it is 1.0127. The
four leaves before the macro read the same at the pins (-1.011, from a one-off copy of the decks
of commit 9ab069c given the same pin sweep). Keep a series inductor of the order of L_G between the pads and any source,
as the board does.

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
which feeds the vcas branch, the start-up's sense branch and nothing else, is 0.115 mA in its own
bench at 125 uA (``signoff run signoff/lna_bias.toml`` at commit cc4ae20), and the tank row is what is
left. The reference power is counted at the supply voltage, as the benches' reference source is
tied to vdd. The whole power is 5.01 mW at ss_hot, 6.81 mW at ff_cold and 4.95 mW at
ss_hot_rc_low. With ``en`` low the IP draws 0.091 uA or less (section Power-down).

Layout
------

================================  ==================  ===========  =========
Block                             Size                Area         Wiring
================================  ==================  ===========  =========
``lna_macro``, no inductors       380.5 x 175.0 um    66600 um2    3024 fF
``lna_core``                      33.3 x 18.5 um      615 um2      117 fF
``lna_cex_bank``, one per side    41.7 x 67.6 um      2835 um2     163 fF
``lna_tank_bank``                 45.0 x 156.2 um     7036 um2     488 fF
``lna_bias``                      138.4 x 152.1 um    21075 um2    1881 fF
================================  ==================  ===========  =========

The IP is one macro, ``lna_macro``, drawn by a Magic script (``make layout``) that places the
four leaves, each drawn from the kit's generators, and routes them. The macro and each leaf pass
DRC and LVS in their own sign-off configurations. The sizes are those that ``make layout``
prints and the areas those of each configuration's ``signoff run``, the core's and the banks' at
commit 79785ad (their drawings have not changed since) and the bias block's and the macro's at
commit cc4ae20. The wiring column is the sum of the extracted wire capacitors (``signoff
extract``, at the same commits). The inductors are off the macro: L_G is off-chip, and Ls and the
tank inductors are lumped models with a Q of 10 on the macro's pins.

The core sits at the centre with its p side up. Both C_ex banks are turned a quarter so that
their g and s edges face it, the n bank the half-turn image of the p bank. The tank bank lies on
the core's axis to the right, outp above and outn below, and the bias block is turned half a
revolution on the left so that its gate feeds face the core. The differential routes are mirror
images: the gates rise from the core on metal3 and metal4 to the banks' g, the bias block's
feeds reach them on metal5, and the outputs run on metal5 to the tank bank's rails. A substrate
cut (81/53) covers the core and both banks, whose tap rings are joined on metal1 to ``vss_rf``.
The routes add this capacitance to the leaves' own (the net's capacitance in the macro less the
leaves' at the pins joined there, from ``signoff extract`` of each configuration at commit
fd2bcf9; the trim bench of the sign-off run prints the same for inp to outn):

=========  ==============  ========  =========  ==============  ========
Net        Route           Former    Net        Route           Former
                           estimate                             estimate
=========  ==============  ========  =========  ==============  ========
inp        13.0 fF         5 fF      inn        11.1 fF         5 fF
srcp       2.0 fF          5 fF      srcn       1.9 fF          5 fF
outp       10.8 fF         10 fF     outn       10.4 fF         10 fF
vcas       18.5 fF         10 fF     en         43.7 fF         none
cex0..2    25.1/33.2/27.7  none      tank0, 1   0.9 fF          none
=========  ==============  ========  =========  ==============  ========

Every port is labelled on metal in the top cell. The positions are the labels' centres from the
macro's lower-left corner, in um, read from the GDS that ``make layout`` draws at commit fd2bcf9.
The code, ``en`` and ``vdd`` pins sit at the bottom edge; the
RF and inductor pins lie inside the outline on the routes that they end, so a connection drops
onto them from the metal above (``srcp`` and ``srcn`` are on metal3 between the core and the
banks).

================  ====================  ======  ================  ====================  ======
Pin               x, y                  Layer   Pin               x, y                  Layer
================  ====================  ======  ================  ====================  ======
inp               145.3, 70.0           met5    inn               145.3, 54.0           met5
srcp              187.5, 73.0           met3    srcn              181.9, 51.0           met3
scm               200.9, 62.0           met5    vss_rf            207.3, 62.0           met5
outp              240.7, 81.9           met5    outn              240.7, 42.2           met5
tcm               360.8, 45.5           met5    iref              127.4, 37.9           met5
cex0, cex1, cex2  184.7, 3.6/2.7/1.8    met2    en                184.7, 1.0            met3
tank0             350.7, 63.3           met5    tank1             252.7, 63.3           met5
vdd               184.7, 1.0            met5    vss               184.7, 122.0          met5
================  ====================  ======  ================  ====================  ======

Package grounds. The rows hold with these bonds, each 1 nH and 0.1 ohm in the benches:
``vss_rf`` on a bond of its own, and ``vdd`` and ``vss`` on three bonds each, neighbours coupled
by 0.4 and the outer two by 0.16, about 0.55 nH for each net. Keep ``vss_rf`` apart from ``vss``
up to the package's ground. With one bond each for vdd and vss, the supply island resonates
against its bonds near 9.2 GHz and the common-mode source return turns capacitive at 10 GHz;
with two bonds each it still does at ss_hot and ss_hot_rc_low (``doc/failures.rst``).

Figures
-------

.. figure:: datasheet_s11_codes.png

   Differential S11 at tt for each C_ex code, from the transistor sweeps of the trim bench with
   the tank at its trimmed code. The search picks code 3, whose worst point across 2.40 to 2.48
   GHz is -21.0 dB. From ``signoff run signoff/lna.toml`` at commit 3415240, 2026-12-25, drawn by
   ``make datasheet``.

.. figure:: datasheet_temperature.png

   Noise figure (290 K source) and voltage gain at 2.44 GHz from -40 to 85 C, from the model
   fitted to each corner's blocks, at the codes that the model predicts at each temperature.
   Circles are the transistor figures at each corner's own temperature. Over the range the model
   gives 1.78 to 3.02 dB of noise figure and 22.1 to 23.1 dB of gain. The blocks were simulated
   at tt -40 to 27 C, ss_hot -40 to 85 C, ff_cold -40 to 85 C, and the model extrapolates
   linearly beyond them. From ``signoff run signoff/lna.toml`` at commit 3415240, 2026-12-25,
   drawn by ``lna.datasheet``, which ``make datasheet`` runs.

.. figure:: datasheet_codes.png

   C_ex and tank codes that the model predicts from -40 to 85 C for each corner's process, supply
   and reference, with the lines offset slightly to stay apart. The predicted C_ex code changes
   with temperature for ff_cold, from 5 to 4 above about 7 C. Circles are the codes of the
   transistor search at each corner's own temperature (tt 3 and 2, ss_hot 2 and 1, ff_cold 5 and
   3), which the model matches at every corner. From ``signoff run signoff/lna.toml`` at commit
   3415240, 2026-12-25, drawn by ``lna.datasheet``, which ``make datasheet`` runs.

.. figure:: datasheet_stability.png

   Stability factor mu and feedback ratio of the amplifier from 0.1 to 10 GHz in differential
   mode (100 ohm) and common mode (25 ohm), at tt, ss_hot, ff_cold. The least mu is 1.0069 in
   differential mode (ss_hot) and 1.471 in common mode (ss_hot). From ``signoff run
   signoff/lna.toml`` at commit 3415240, 2026-12-25, drawn by ``lna.datasheet``, which ``make
   datasheet`` runs.

.. figure:: datasheet_compression.png

   Differential output amplitude at 2.44 GHz into the mixer load against the available input
   power, from the transient sweep at tt with the trimmed codes. The gain against the source's
   open-circuit voltage is 16.3 dB at -40 dBm, and it falls by 1 dB at an input of -13.1 dBm.
   From ``signoff run signoff/lna.toml`` at commit 3415240, 2026-12-25, drawn by
   ``lna.datasheet``, which ``make datasheet`` runs.

.. figure:: layout_lna_macro.png

   ``lna_macro``, drawn by ``layout/lna_macro.tcl`` and rendered by ``make datasheet``
   (``lna.layout_png``): 380.5 x 175.0 um, 66600 um2.

.. figure:: layout_lna_core.png

   ``lna_core``, drawn by ``layout/lna_core.tcl`` and rendered the same way.

.. figure:: layout_lna_cex_bank.png

   ``lna_cex_bank``, drawn by ``layout/lna_cex_bank.tcl`` and rendered the same way.

.. figure:: layout_lna_tank_bank.png

   ``lna_tank_bank``, drawn by ``layout/lna_tank_bank.tcl`` and rendered the same way: 45.0 x
   156.2 um, 7036 um2.

.. figure:: layout_lna_bias.png

   ``lna_bias``, drawn by ``layout/lna_bias.tcl`` and rendered the same way: 138.4 x 152.1 um,
   21075 um2.
