# poplna

poplna is a 2.44 GHz differential low-noise amplifier IP for SKY130, for the receiver of an
industrial wireless sensor chip. Each side is a cascoded common-source stage with inductive
degeneration, sized by power-constrained simultaneous noise and input matching (PCSNIM): a
capacitance C_ex across gate and source sets the input Q apart from the device width. A 3-bit bank
inside C_ex pulls the input match back onto 2.40 to 2.48 GHz at every corner, and a 2-bit bank
recentres the output tank. A replica mirror fed by the receiver's reference current sets the gate
bias. The codes are static pins, so the IP contains no logic.

```
 board model (benches)                 IP: lna_macro (cells/lna_macro.spice)
 src_p 50R -- 10p -- L_G --+-- inp --+-------------+-- outp --+-- tank L --+
 src_n 50R -- 10p -- L_G --+-- inn --+  lna_core   +-- outn --+-- tank L --+-- tcm
                       pad 60f       |  M1/M2 CS   |          |
         lna_cex_bank x2 (g to s) ---+  M3/M4 cas  |      lna_tank_bank (tank0, tank1, R_tcm to vdd)
         codes cex0..cex2            +- srcp srcn -+          |
                                       Ls     Ls              mixer_load (benches)
                                        +- scm -+-- R_cm -- vss_rf
 iref -- lna_bias: replica mirror (iref at its gate), vcas branch, start-up, gate feeds, decoupling
```

The macro holds everything but the inductors. Ls and the tank inductors are lumped models on its
pins `srcp`, `srcn`, `scm`, `outp`, `outn` and `tcm`, placed beside it at each deck's top level
by `cells/lna.spice`. The core and both C_ex banks sit in a substrate cut on their own ground,
`vss_rf`, which carries R_cm's return; the bias block and the tank bank are on `vss`.

## Results

The IP is drawn in Magic as one macro, `lna_macro`, which places the four drawn leaves (the core
`lna_core`, both C_ex banks `lna_cex_bank`, the bias block `lna_bias` and the tank bank
`lna_tank_bank`) and draws the routes between them. Every bench simulates the macro's flat
extraction (capacitance only), routes included; no wire-load estimate is left in any netlist.
Every figure below comes from `signoff run signoff/lna.toml` on 2026-12-25 at commit cc4ae20,
which reads SIGNOFF PASS. In that run each bench's `cells.spice` holds `lna_macro` "extracted by
Magic" as one flat subcircuit, and the trim bench's holds each leaf's own extraction beside it
for the model's block runs. The netlist column of `build/signoff/lna/spec/values.csv` reads
"configured" because signoff writes that for every row of a configuration of kind models. The
source column says what made each figure: "extracted" is a transistor bench on the extracted
macro, and "model" is `lna.model`, fitted in the same run to block simulations of the extracted
leaves, with the routes taken from the macro's extraction.

The amplifier is signed off at four corners: the lock's tt, ss_hot and ff_cold, and
ss_hot_rc_low (slow devices at 85 C and 1.62 V with low resistors and MIM, reference 5% low),
where M1 has the least room because low resistors shorten vcas's level shift.

| row | limit | source | tt | ss_hot | ff_cold | ss_hot_rc_low | status |
|---|---|---|---|---|---|---|---|
| S11 across 2.40 to 2.48 GHz, after trim | -10 dB or less | extracted | -21.0 dB | -18.3 dB | -16.6 dB | -21.1 dB | met |
| voltage gain at 2.44 GHz into the mixer load | 10 dB or more | extracted | 22.5 dB | 22.0 dB | 22.2 dB | 21.2 dB | met |
| noise figure at 2.44 GHz, 290 K source | 4.5 dB or less | extracted | 2.35 dB | 3.02 dB | 1.71 dB | 3.03 dB | met |
| mu, differential mode, 0.1 to 10 GHz | above 1 | extracted | 1.0082 | 1.0070 | 1.0079 | 1.0127 | met |
| mu, common mode, 0.1 to 10 GHz | above 1 | extracted | 1.597 | 1.471 | 1.710 | 1.673 | met |
| input 1 dB compression, transient | -22 dBm or more | extracted | -13.1 dBm | -13.5 dBm | -13.4 dBm | -14.2 dBm | met |
| C_ex code, model against transistor sweep | 1 LSB or less | model and extracted | 0 (3, 3) | 0 (2, 2) | 0 (5, 5) | 0 (4, 4) | met |
| tank code, model against transistor sweep | 1 LSB or less | model and extracted | 0 (2, 2) | 0 (1, 1) | 0 (3, 3) | 0 (3, 3) | met |
| model S11 minimum against the transistors', worst of 8 codes | 1.5% or less | model and extracted | 0.73% | 0.67% | 0.79% | 0.61% | met |
| supply power, reference included | 12 mW or less at tt | extracted | 5.90 mW | (5.01 mW) | (6.81 mW) | (4.95 mW) | met |
| whole amplifier in transient at tt | 10 dB or more | extracted | 22.5 dB | | | | met |
| whole amplifier in transient | 10 dB or more | extracted | 22.5 dB | 22.0 dB | 22.2 dB | 21.2 dB | met |
| S11 with mismatch, 8 samples at tt | -10 dB or less | extracted | -20.6 dB worst | | | | met |
| noise figure with mismatch, 8 samples at tt | 4.5 dB or less | extracted | 2.39 dB worst | | | | met |
| stretch: noise figure at tt | 3 dB or less | extracted | 2.35 dB | | | | met |
| stretch: gain at tt | 15 dB or more | extracted | 22.5 dB | | | | met |

The codes in parentheses are the model's prediction and the transistor search's best code. The
power in parentheses is printed by the same transient at the other corners, which the
specification does not bound. `signoff/pending` is empty: every row and the common-mode feedback
budget are met.

The trim bench also prints the model's own figures beside the transistors', at the best codes:

| figure | source | tt | ss_hot | ff_cold | ss_hot_rc_low |
|---|---|---|---|---|---|
| S11 minimum at the trimmed C_ex code | model | 2.440 GHz | 2.440 GHz | 2.408 GHz | 2.446 GHz |
| S11 minimum at the trimmed C_ex code | extracted | 2.426 GHz | 2.424 GHz | 2.400 GHz | 2.442 GHz |
| gain at 2.44 GHz | model | 22.6 dB | 22.3 dB | 22.3 dB | 21.3 dB |
| gain at 2.44 GHz | extracted | 22.5 dB | 22.0 dB | 22.2 dB | 21.2 dB |
| noise figure at 2.44 GHz | model | 2.38 dB | 3.02 dB | 1.78 dB | 3.06 dB |
| noise figure at 2.44 GHz | extracted | 2.35 dB | 3.02 dB | 1.71 dB | 3.03 dB |
| input 1 dB compression | model | -15.0 dBm | -14.9 dBm | -14.9 dBm | -14.8 dBm |

The model takes the routes between the leaves from the macro's extraction, as the sum of every
capacitor on a net less the leaves' own at the pins joined there, and prints them: 13.0 and
11.1 fF on inp and inn, 2.0 and 1.9 fF on srcp and srcn, and 10.8 and 10.4 fF on outp and outn,
the same at every corner. The half-circuit takes the mean of the two sides. The wire-load
estimates that they replace were 5, 5 and 10 fF.

The planted faults are all caught in that run, each rebuilt through `make layout`, which draws
the patched leaf and the macro around it. The bias block with both gate feeds drawn 0.51 um long
in place of 100 um (in its layout script and schematic alike, so that the block and the macro
stay LVS-clean) reads NF 4.13, 4.74, 3.40 and 5.30 dB at tt, ss_hot, ff_cold and ss_hot_rc_low
and fails the noise row. The tank bank with its divider gating left out (each bit's enable
devices tied off, again in both files) draws 39.7, 31.0, 51.1 and 39.7 uA with `en` low and
fails the off-current row at every corner. The C_ex bank with units 1 and 4 swapped moves the
best code from 3 to 6 at tt and from 4 to 1 at ss_hot_rc_low while the model stays on 3 and 4.
The bank with one via left out fails LVS in `signoff run signoff/lna_cex_bank.toml`.

The specification asks for P1dB from a schematic transient. The row above runs on the extracted
macro, which is the stricter case. The same deck on the schematic
(`signoff sim signoff/lna.toml p1db --corner CORNER --schematic --samples 0`, run on 2026-12-25
at commit fd2bcf9) gives -11.3, -12.4, -14.0 and -13.5 dBm at tt, ss_hot, ff_cold and
ss_hot_rc_low. Without the drawn wiring the schematic trims to C_ex codes 6, 4, 7 and 7 there,
because the bank is centred on the extracted macro.

The project's own rows (extracted), from the same run, hold the repairs of the circuit's reviews:

| row | limit | tt | ss_hot | ff_cold | ss_hot_rc_low |
|---|---|---|---|---|---|
| voltage between two terminals of any MOS over the supply, -22 dBm, tank code 0 and trimmed | 0.05 V or less | +0.017 V | +0.016 V | +0.018 V | +0.016 V |
| least Vds - Vdsat of the input devices and cascodes | 0.15 V or more | 0.350 V | 0.312 V | 0.391 V | 0.217 V |
| least cascode Vds - Vdsat at the -22 dBm output peak | 0.1 V or more | 0.567 V | 0.330 V | 0.819 V | 0.544 V |
| core current per side against 12 times the `iref` current | 3% or less | 0.71% | 0.28% | 1.97% | 0.07% |
| least phase of the common-mode source return at srcp, 0.1 to 10 GHz (`cm_source_return`) | above 0 deg | 1.8 deg | 1.5 deg | 2.3 deg | 2.2 deg |
| least of vdd less the `iref` pin's voltage (`iref_compliance`) | 0.4 V or more | 0.814 V | 0.610 V | 1.015 V | 0.627 V |
| Vsd less abs(Vdsat) of the PMOS that feeds the vcas branch (`vcas_source_margin`) | 0.05 V or more | 0.354 V | 0.110 V | 0.615 V | 0.242 V |
| core current against 12 times `iref` at the end of a start-up from zero, worst of four sequences (`startup`) | 3% or less | 0.75% | 0.27% | 1.95% | 0.05% |
| vcas against its operating point at the end of the same runs (`startup_vcas`) | 10 mV or less | 0.006 mV | 0.010 mV | 0.004 mV | 0.005 mV |
| vdd pin current with `en` low, worst of the reference on and off (`off_current`) | 1 uA or less | 0.010 uA | 0.091 uA | 0.055 uA | 0.0088 uA |
| core current against 12 times `iref`, 10 us after `en` rises (`wakeup`) | 3% or less | 0.84% | 0.06% | 1.78% | 0.02% |

Four bias rows are sampled with fixed seeds, each at the corner where it has the least room.
Over 8 samples the vcas source reads 0.086 to 0.167 V over abs(Vdsat) at ss_hot
(`vcas_source_margin_mismatch`, 0.05 V or more), and M1 and the cascodes 0.179 to 0.225 V over
Vdsat at ss_hot_rc_low (`headroom_mismatch`, 0.15 V or more). The signed core current error of
the same samples, a figure that gates nothing, has a mean of +1.10% and a sigma of 3.28% at
ss_hot (-4.7% to +4.3%) and +0.94% and 3.41% at ss_hot_rc_low. Its spread is set by the
replica's four fingers against the core's 24. The start-up is sampled over 30 dies with
slow devices at -40 C and 1.62 V, high passives and the low reference (ss_hot taken to -40 C).
Every die ends within 1.1 to 13.8% of 12 times `iref` after each of the four sequences of the
`startup` deck (`startup_mismatch`, 20% or less, which parts the mismatch spread from a die
left in a low state, about 70% low), and each slower sequence ends within 0.036 to 0.050% of the
same die's 100 ns start-up (`startup_sequence_mismatch`, 3% or less).

The `stab` deck runs three analyses after the code search: the four-port S parameters at the
board's ports, the same with the ports at the IP's pins on the receiver's pad (L_G and the DC
block left open), and, with `en` low, the common-mode impedance from srcp to the board's ground
for a test current into both source nodes while each gate follows its source, so that C_ex and
Cgs carry none of it. That impedance is the source return of R6-1 in the design review: Ls, R_cm,
the source nodes' other capacitance and the bonds. It must stay inductive, and its least phase
lies at 0.1 GHz, where R_cm dominates. The common-mode feedback ratio
abs(S12 S21)/(1 - abs(S11)^2 - abs(S22 - D S11*)) reads 0.24, 0.25, 0.22 and 0.25 at the board
and 0.29, 0.29, 0.26 and 0.29 at the pins (tt, ss_hot, ff_cold, ss_hot_rc_low), under the
design's budget of 0.5. This needs the package's grounds of section Layout: `vss_rf` on a bond
of its own, and vdd and vss on three bonds each. Over 8 mismatch samples at ss_hot, the corner with
the least phase (`signoff sim` of a one-off copy of `signoff/lna.toml` with the row sampled, at
commit 0604a84), the least phase is 1.45 to 1.52 deg and the ratio 0.243 to 0.252.

With the ports at the IP's pins, the differential mu stays at 1.007 or more at tt, ss_hot and
ff_cold, but at ss_hot_rc_low it falls under 1 from 9.5 to 10 GHz (-1.008 at 10 GHz), where the
differential input at the pad reflects slightly more than it receives (abs(Sdd11) up to 1.008).
With the board's L_G and DC block in place it is 1.0127 there. The four leaves before the macro
read the same at the pins (-1.011, from a one-off copy of the decks of commit 9ab069c given the
same pin sweep), so the macro's routes did not cause it. Keep a series inductor of the order of L_G between the pads
and any source, as the board does; the `mu_dm` row holds on that board.

The `startup` deck runs four transients from zero at each corner: vdd and the reference ramped
together in 100 ns, the reference 1 us late, both ramped together over 10 us, and the reference
10 us after a 100 ns supply ramp. Each reads the core current 11 to 12 us after the reference
has arrived. The core current comes within 3% 4.5 to 6.0 us after the reference arrives, most of it
the board's 10 pF DC blocks charging through the 100 kohm gate feeds (`doc/failures.rst`).

Outside CI, `benches/startup_sweep.spice` runs one sequence at a time against a 100 ns start of
the same die, for example `signoff sim crossings/lna.toml startup_sweep --samples 0 --at
supply_ramp=1m`. It was run at commit cc4ae20 (the `en` cycle at 15d437e) with supply ramps of
100 ns to 1 ms, reference delays of 100 ns to 1 ms, an `en` cycle with a 50 us rise and a supply
dip, at the four corners and the eight crossings and over 60 samples at ss, -40 C and 1.62 V.
Every die starts and ends within 0.10% of its own 100 ns start (`doc/datasheet.rst`, section
Operating conditions).

The `power_down` deck starts biased, holds `en` low from 1 us to 6 us, then raises it again. The
off current is read at the end of the off window, with the reference on (0.0088 to 0.091 uA) and
in a second run with it off (0.0004 to 0.010 uA). The core current comes within 3% of its final
value 4.5 to 5.8 us after `en` rises, again mostly the DC blocks charging. While the IP is off
with the reference on, the `iref` pin sinks the reference to vss at 17 to 35 mV.

Over 8 mismatch samples at tt, ff_cold and ss_hot_rc_low (the `power_down` deck with sampled
copies of its rows, run outside CI at commit 960b1ab, on the four leaves before the macro was
drawn) the off current stayed at 0.034 uA or less and the settling time moved by under 0.1 us.
The core current 10 us after `en` rises then lay up to 7.9% from 12 times `iref` (ff_cold),
which is the core current's own mismatch spread at the end of the run, the same spread as in
`tran`; the `wakeup` row is held at the nominal device, as `core_current` is.

The trim search chose these codes in that run:

| corner | C_ex code | tank code |
|---|---|---|
| tt | 3 | 2 |
| ss_hot | 2 | 1 |
| ff_cold | 5 | 3 |
| ss_hot_rc_low | 4 | 3 |

No C_ex code sits at 0 or 7. The tank sits on its top code at ff_cold and ss_hot_rc_low, where
the low MIM corner leaves the tank highest; the gain there is 22.2 and 21.2 dB.
`make crossings` runs the shortest benches at eight more corners (the skewed processes, slow and
cold, fast and hot at both supply ends, and fast devices with high passives); every row holds
there, and `doc/crossings.rst` gives each figure and its run (commit cc4ae20, the sign-off
run's). The least headroom there is 0.298 V (fs, 85 C, 1.62 V), the largest off current
0.103 uA (ff, 85 C, 1.98 V, reference off) and the largest core current error 1.84% (ff, -40 C,
1.98 V, high passives).

The noise figure carries two estimates, because the kit's device cards model neither:
- induced gate noise, added at each input device as a 1 ohm resistor whose noise drives a
  transconductance of 3.49 mS across gate and source (delta = 2, uncorrelated with the drain
  noise, held at every corner). `make sizing` gives 3.38 mS at tt, so the estimate is on the
  safe side, about 0.1 dB pessimistic at the other corners. In the same run it is 0.7% of the
  output noise at tt (`nf_gate_induced_share_pct`).
- gate resistance, 5 ohm in series with each gate. `make sizing` estimates 3.8 ohm for 24
  fingers of 2 um with two poly contacts at each end, which the layout draws.

The source resistors are simulated at the corner's temperature, and the noise figure is referred
to a 290 K source by scaling the source's own share of the output noise by 290/T.

At -40 C ngspice gives NaN channel noise for the C_ex switches that are on (Vds = 0), and `.noise`
leaves those terms out of its total. The noise bench counts the terms that are not finite and
names their devices in its post log: at ff_cold in the run above, 20 terms, all of them switch
devices of the two C_ex banks, and NF 1.71 dB. The same deck at -39 C
(`signoff sim signoff/lna.toml noise --corner ff_cold --at temp=-39 --samples 0`, run on
2026-12-25 at commit fd2bcf9) has every term finite and gives 1.72 dB.

## Layout

| block | size | area | wiring capacitance | picture |
|---|---|---|---|---|
| `lna_macro`, the whole IP but its inductors | 380.5 x 175.0 um | 66600 um2 | 3024 fF | `doc/layout_lna_macro.png` |
| `lna_core` | 33.3 x 18.5 um | 615 um2 | 117 fF | `doc/layout_lna_core.png` |
| `lna_cex_bank`, one per side | 41.7 x 67.6 um | 2835 um2 | 163 fF | `doc/layout_lna_cex_bank.png` |
| `lna_tank_bank` | 45.0 x 156.2 um | 7036 um2 | 488 fF | `doc/layout_lna_tank_bank.png` |
| `lna_bias` | 138.4 x 152.1 um | 21075 um2 | 1881 fF | `doc/layout_lna_bias.png` |

The sizes are those that `make layout` prints, and the areas those that `signoff run` reports for
each block's own configuration, the core's and the banks' at commit 79785ad (their drawings have
not changed since) and the bias block's and the macro's at commit cc4ae20. The wiring capacitance
is the sum of the extracted wire capacitors in `signoff extract` of each configuration, at the
same commits.

`layout/lna_macro.tcl` reads the four leaves' GDS, places them and draws the routes between them.
The core sits at the centre with its p side up, both C_ex banks are turned a quarter so that
their g and s edges face it, the n bank the half-turn image of the p bank, the tank bank lies on
the core's axis to the right with outp above and outn below, and the bias block is turned half a
revolution on the left so that its gate feeds face the core. The differential routes are mirror
images. The gates rise from the core on metal3 and metal4 to the banks' g, the bias block's feeds
reach them on metal5, and the outputs run on metal5 to the tank bank's rails. A substrate cut
(81/53) covers the core and both banks, whose tap rings are joined on metal1 to the `vss_rf` pin;
the bias block and the tank bank tap `vss`. The macro's extraction adds these routes to the
leaves' own capacitance (the net's capacitance in the macro less the leaves' own at its pins, from
`signoff extract` of each configuration at commit fd2bcf9; the trim bench of the sign-off run
prints the same for inp to outn):

| net | route capacitance | former estimate | net | route capacitance | former estimate |
|---|---|---|---|---|---|
| inp | 13.0 fF | 5 fF | inn | 11.1 fF | 5 fF |
| srcp | 2.0 fF | 5 fF | srcn | 1.9 fF | 5 fF |
| outp | 10.8 fF | 10 fF | outn | 10.4 fF | 10 fF |
| vcas | 18.5 fF | 10 fF | en | 43.7 fF | none |
| cex0, cex1, cex2 | 25.1, 33.2, 27.7 fF | none | scm, tcm, iref | 0.8, 0.4, 0.4 fF | none |

Every port is labelled on metal in the top cell. The positions are the labels' centres from the
macro's lower-left corner, in um, read from `build/layout/lna_macro.gds` as `make layout` draws it
at commit fd2bcf9:

| pin | x, y | layer | pin | x, y | layer |
|---|---|---|---|---|---|
| inp | 145.3, 70.0 | metal5 | inn | 145.3, 54.0 | metal5 |
| srcp | 187.5, 73.0 | metal3 | srcn | 181.9, 51.0 | metal3 |
| scm | 200.9, 62.0 | metal5 | vss_rf | 207.3, 62.0 | metal5 |
| outp | 240.7, 81.9 | metal5 | outn | 240.7, 42.2 | metal5 |
| tcm | 360.8, 45.5 | metal5 | iref | 127.4, 37.9 | metal5 |
| cex0, cex1, cex2 | 184.7, 3.6 / 2.7 / 1.8 | metal2 | en | 184.7, 1.0 | metal3 |
| tank0 | 350.7, 63.3 | metal5 | tank1 | 252.7, 63.3 | metal5 |
| vdd | 184.7, 1.0 | metal5 | vss | 184.7, 122.0 | metal5 |

The code, `en` and `vdd` pins sit at the bottom edge. The RF and inductor pins lie inside the
outline, on the routes that they end: `srcp` and `srcn` on metal3 between the core and the banks,
so an Ls connection drops onto them from metal4 or metal5 above.

Package grounds. The rows hold with these bonds, each of 1 nH and 0.1 ohm in
`benches/board.spice`: `vss_rf` on a bond of its own, and `vdd` and `vss` on three bonds each,
neighbours coupled by 0.4 and the outer two by 0.16 (about 0.55 nH for each net). With one bond
each for vdd and vss the supply island resonated against its bonds near 9.2 GHz and turned the
source return capacitive at 10 GHz; with two bonds each it did so at ss_hot and ss_hot_rc_low
(`doc/failures.rst`). Keep `vss_rf` apart from `vss` up to the package's ground.

- The input pair is four units per side in a common-centroid array (ABBA over BAAB) with shorted
  dummies at both ends, gate contacts at both ends of every 2 um finger, and the LVT cascodes
  above and below. Of its 117 fF, 17.5 fF sits on each gate, 21.0 fF on each source and 32.3 fF on
  each cascode source.
- The C_ex bank holds its seven unit MIMs common-centroid inside a ring of shorted dummy units,
  with the switches, their hold resistors and the three gate feeds under the array: 21.6 fF on g
  and 65.7 fF on s.
- The tank bank is symmetric about the differential axis, with the fixed MIM and the switched
  units of each side mirrored: 86.3 fF on outp and 86.9 fF on outn. The enable inverter and the
  gating devices of the two bit inverters sit beside the bit inverters, off the RF axis.
- The bias block has the two long PMOS of the vcas branch's mirror along its top; the gate feeds,
  the source resistors of the replica and the copy (R_cm's res_high_po unit), the small devices
  (replica with its LVT cascodes, the four copy fingers and the level shift), the start-up in an
  n-well of its own beside the level shift, and the two gate-filter MIMs in the middle; the
  power-down devices and the `en` pin at the top right; and twenty MIM units below, sixteen of the damped supply decoupling and four of
  the cascode gate filter. Of its 1881 fF, 974 fF sits on the decoupling node, 280 fF on vcas,
  127 fF on iref and 4 fF on `en`.

Each block's own configuration (`signoff/lna_macro.toml`, `signoff/lna_core.toml`,
`signoff/lna_cex_bank.toml`, `signoff/lna_tank_bank.toml`, `signoff/lna_bias.toml`) runs DRC,
LVS and extraction and holds a row on the block alone: the macro's capacitance between inp and
inn at C_ex code 3 (138.7, 149.8 and 128.6 fF at tt, ss_hot and ff_cold in its run at commit
3415240), the input devices' gm and gate capacitance, the bank's capacitance and Q at codes 0
and 7, the tank bank's differential capacitance and Q at codes 0 and 3 and its supply current
with `en` low, and the bias block's replica gate voltage and vcas at 125 uA and its supply
current with `en` low.

![lna_macro](doc/layout_lna_macro.png)

![lna_core](doc/layout_lna_core.png)

![lna_cex_bank](doc/layout_lna_cex_bank.png)

![lna_tank_bank](doc/layout_lna_tank_bank.png)

![lna_bias](doc/layout_lna_bias.png)

## Using it

You need these tools on the machine:
- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45, Magic, Netgen and the SKY130 PDK under `$PDK_ROOT`.
- Python 3.11. The Makefile makes its own environment in `build/venv` from `requirements.txt`:
  NumPy, scikit-rf (its `se2gmm` does the mixed-mode conversion of the stability bench), pytest,
  KLayout's Python module (for the layout pictures) and Matplotlib (for the datasheet plots).

A fresh checkout needs two commands, run from the project's root with `PDK_ROOT` set to the
folder that holds sky130A. Each sets up what it uses: it makes the Python environment in
`build/venv` from `requirements.txt` and draws the four leaves and the macro into `build/layout`.
The main job runs every bench of the amplifier at tt on the extracted macro and prints S11, gain, NF, mu,
the stress and headroom figures, the start-up and power-down figures, P1dB, power and the
trimmed codes:

    make sim

The test command draws the layout, runs the Python tests (one of them extracts the macro and finds
every inner net that a deck probes), runs `signoff run` on each configuration in `signoff/`,
checks that every row that is not pending has a figure at each of its corners and samples, and
prints `signoff/pending`:

    make check

A bare `signoff sim` command needs the same two steps first, which `make sim` has already done:
`make venv` makes the environment that the benches' posts call by its path
(`build/venv/bin/python`), and `make layout` draws the leaves and the macro. After them every command below
works in a fresh shell with nothing activated.

CI runs `bash .ci/run`, which checks for the machine's tools and calls both. One bench at one
corner runs as `signoff sim signoff/lna.toml BENCH --corner tt`; a bench given
`--at cex_code=N` or `--at tank_code=N` runs at that code and skips its search. `make crossings`
reruns the crossing corners and rewrites `doc/crossings.rst`, `make received` reruns every C_ex
code at the three corners and rewrites `doc/received_level.rst`, `make sizing` prints the PCSNIM
sizing, and `make datasheet` redraws the datasheet's plots and the layout pictures from the last
`signoff run` of the amplifier in `build/signoff/lna`. `doc/datasheet.rst` is the user guide:
ports, trim procedure, the model, noise, power and layout.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential through the board's DC block and L_G; the gates sit at about 1 V DC |
| outp, outn | output | RF output to the mixer input pair, AC coupled by the mixer; DC about 0.3 V below vdd, set by R_tcm (100 ohm at 3 mA) |
| iref | input | reference current, 125 uA nominal (1.5 mA per side), sunk by the replica mirror; the pin is the replica's gate and sits at 0.97 to 1.01 V over the four corners (`tran.iref_v` in the run above) and 0.91 to 1.05 V over the crossings (`doc/crossings.rst`), so the source feeding it keeps at least 0.56 V at 1.62 V; with `en` low it sinks the reference to vss at 17 to 35 mV |
| cex0, cex1, cex2 | input | C_ex trim code, binary, cex0 the LSB; static CMOS levels |
| tank0, tank1 | input | tank trim code, binary, tank0 the LSB; static CMOS levels |
| en | input | enable, high = on; static CMOS level with its threshold at 0.84 to 0.91 V (about vdd/2, a one-off DC sweep of `en` on both extracted leaves at commit 79785ad, whose enable inverters are unchanged) and 9.6 to 9.9 fF of input capacitance in the two leaves over the three lock corners with `en` high, 11.6 to 11.8 fF with it low (a one-off 1 MHz AC run of both extracted leaves at commit cc4ae20, not a committed bench), to which the macro's route adds 43.7 fF; with it low the vdd pin draws 0.010, 0.091, 0.055 and 0.0088 uA at tt, ss_hot, ff_cold and ss_hot_rc_low (worst of the reference on and off) and 0.103 uA or less over the crossings; after it rises the core current settles within 3% of its final value in 5.4, 5.8, 4.7 and 4.5 us at the same corners and ends within 0.84, 0.06, 1.78 and 0.02% of 12 times `iref` |
| srcp, srcn | inductor terminal | sources of the input devices, to Ls (1.6 nH, Q 10 in the benches) |
| scm | inductor terminal | common node of the two Ls, which R_cm (25 ohm) returns to `vss_rf` inside the macro |
| tcm | inductor terminal | common node of the two tank inductors (2 nH, Q 10 in the benches), which R_tcm feeds from vdd inside the macro |
| vdd | supply | 1.62 to 1.98 V; three bonds (section Layout) |
| vss | ground | ground of the bias block and the tank bank; three bonds (section Layout) |
| vss_rf | ground | ground of the core, both C_ex banks and R_cm, inside the substrate cut; a bond of its own |

With `en` low the mirror's PMOS gate goes to vdd, vcas and the replica's gate go to vss, the
start-up pfet is held off, the tank bank's bit inverters hold their dividers at vss, and the gate
feeds pull the input devices' gates low, so no MOS terminal is added on `inp` or `inn`. Held off
under a -22 dBm tone, no MOS has more than the supply plus 0.0068 V (tt) or 0.0072 V (ff_cold)
across two of its terminals (`signoff sim signoff/lna.toml stress --corner tt,ff_cold --at
en_on=0`, run on 2026-12-25 at commit fd2bcf9; a recorded figure, not a row). The C_ex banks need
no gating, because their hold resistors carry no DC current.

The C_ex code is set at production test from a reflection measurement at the RF port, over the
codes that the model's map allows, and kept in the receiver's fuses; the tank code can be
confirmed on the die by the received level at that C_ex code (`doc/datasheet.rst`, section
Trimming). The received level cannot find the C_ex code, because it always peaks at code 0. The
benches search every code on the transistors: the eight C_ex codes on the worst S11 across the
band, then the four tank codes on the gain at 2.44 GHz; a tie goes to the code nearer the middle
(`benches/trim_search.inc`). The trim bench
(`signoff sim signoff/lna.toml trim --corner tt`) holds the model's codes to that search.

## Blocks and files

| file | contents |
|---|---|
| `cells/lna_core.spice` | input pair, four units of six 2 um fingers per side (48 um), LVT cascodes, and R_cm |
| `cells/lna_cex_bank.spice` | one side of C_ex: fixed MIM, switched units of weight 1, 2 and 4, hold resistors and gate feeds |
| `cells/lna_bias.spice` | replica mirror with its gate at `iref` and LVT cascodes, the vcas branch (a copy of about half the reference in four stacked fingers, a mirror of two long PMOS, a level-shift resistor and a replica diode) with its start-up (four fingers of the mirror held against a long nfet on the replica's gate, and a pfet that drives vraw up), the power-down devices, gate feeds and damped supply decoupling |
| `cells/lna_tank_bank.spice` | fixed tank MIM, switched units of weight 1 and 2, bit inverters gated by `en` with hold dividers, R_tcm |
| `cells/lna_macro.spice` | the macro: the core and both C_ex banks on `vss_rf`, the bias block and the tank bank |
| `cells/lna.spice` | the macro's instance and the four inductors, at each deck's top level |
| `cells/ind_q.spice` | lumped inductor with a series loss set for its Q at 2.44 GHz |
| `layout/` | Magic scripts that draw the four leaves and place and route them as the macro, sharing `layout/shapes.tcl` |
| `benches/` | board model, mixer load, trim search, the `sp`, `noise`, `stab`, `tran`, `startup`, `power_down`, `stress` and `p1db` decks, the start-up sweep deck, each drawn block's own deck (the macro's included), and the model's block fixtures and the trim bench's amplifier deck |
| `crossings/` | the configuration of the crossing corners, which also lists the start-up sweep and its rows |
| `lna/` | sizing, measurement, bench figures, the amplifier model and its trim bench, the stress pair list, the crossings and received-level runs, the datasheet plots, the layout pictures and the corner coverage check |
| `doc/` | datasheet with its plots, design review table, design failure notes, crossings, received level and layout pictures |

`benches/stress_pairs.inc` is generated by `build/venv/bin/python -m lna.stress` from the cells'
netlists and must be regenerated when a MOS is added or rewired; a test fails when it is out of
date.

The inductors are lumped models outside the drawn macro; L_G is off-chip with a Q of 30, and Ls
and the tank inductors have a Q of 10.
