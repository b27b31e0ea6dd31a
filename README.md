# poplna

poplna is a 2.44 GHz differential low-noise amplifier IP for SKY130, for the receiver of an
industrial wireless sensor chip. Each side is a cascoded common-source stage with inductive
degeneration, sized by power-constrained simultaneous noise and input matching (PCSNIM): a
capacitance C_ex across gate and source sets the input Q apart from the device width. A 3-bit bank
inside C_ex pulls the input match back onto 2.40 to 2.48 GHz at every corner, and a 2-bit bank
recentres the output tank. A replica mirror fed by the receiver's reference current sets the gate
bias. The codes are static pins, so the IP contains no logic.

```
 board model (benches)                 IP: lna (cells/lna.spice)
 src_p 50R -- 10p -- L_G --+-- inp --+-------------+-- outp --+-- tank L --+
 src_n 50R -- 10p -- L_G --+-- inn --+  lna_core   +-- outn --+-- tank L --+-- tcm -- R_tcm -- vdd
                       pad 60f       |  M1/M2 CS   |          |
         lna_cex_bank x2 (g to s) ---+  M3/M4 cas  |      lna_tank_bank (tank0, tank1)
         codes cex0..cex2            +- srcp srcn -+          |
                                       Ls     Ls              mixer_load (benches)
                                        +- scm -+-- R_cm -- vss
 iref -- lna_bias: replica mirror (iref at its gate), vcas branch, start-up, gate feeds, decoupling
```

## Results

All four blocks are drawn in Magic: the core (`lna_core`), both C_ex banks (`lna_cex_bank`), the
bias block (`lna_bias`) and the tank bank (`lna_tank_bank`). Every bench simulates their
extracted netlists (capacitance only); the inductors are lumped models and the routes between
blocks are still wire-load estimates in `cells/lna.spice`. Every figure below comes from
`signoff run signoff/lna.toml` on 2026-12-25 at commit 79785ad, which reads SIGNOFF PASS. In that
run each bench's `cells.spice` holds the four blocks as "extracted by Magic", and no row is
labelled as met on the schematic. The netlist column of `build/signoff/lna/spec/values.csv`
reads "configured" because signoff writes that for every row of a configuration of kind models.
The source column says what made each figure: "extracted" is a transistor bench on the extracted
blocks, and "model" is `lna.model`, fitted in the same run to block simulations of the extracted
blocks.

The amplifier is signed off at four corners: the lock's tt, ss_hot and ff_cold, and
ss_hot_rc_low (slow devices at 85 C and 1.62 V with low resistors and MIM, reference 5% low),
where M1 has the least room because low resistors shorten vcas's level shift.

| row | limit | source | tt | ss_hot | ff_cold | ss_hot_rc_low | status |
|---|---|---|---|---|---|---|---|
| S11 across 2.40 to 2.48 GHz, after trim | -10 dB or less | extracted | -20.3 dB | -19.2 dB | -18.3 dB | -18.1 dB | met |
| voltage gain at 2.44 GHz into the mixer load | 10 dB or more | extracted | 22.4 dB | 22.0 dB | 22.1 dB | 20.4 dB | met |
| noise figure at 2.44 GHz, 290 K source | 4.5 dB or less | extracted | 2.32 dB | 2.98 dB | 1.68 dB | 3.17 dB | met |
| mu, differential mode, 0.1 to 10 GHz | above 1 | extracted | 1.0081 | 1.0070 | 1.0080 | 1.0127 | met |
| mu, common mode, 0.1 to 10 GHz | above 1 | extracted | 1.177 | 1.130 | 1.174 | 1.217 | met |
| input 1 dB compression, transient | -22 dBm or more | extracted | -13.0 dBm | -13.5 dBm | -13.2 dBm | -13.6 dBm | met |
| C_ex code, model against transistor sweep | 1 LSB or less | model and extracted | 0 (3, 3) | 0 (2, 2) | 0 (5, 5) | 0 (5, 5) | met |
| tank code, model against transistor sweep | 1 LSB or less | model and extracted | 0 (2, 2) | 0 (1, 1) | 0 (3, 3) | 0 (3, 3) | met |
| model S11 minimum against the transistors', worst of 8 codes | 1.5% or less | model and extracted | 0.49% | 0.49% | 0.49% | 0.42% | met |
| supply power, reference included | 12 mW or less at tt | extracted | 5.90 mW | (5.01 mW) | (6.82 mW) | (4.95 mW) | met |
| whole amplifier in transient at tt | 10 dB or more | extracted | 22.4 dB | | | | met |
| whole amplifier in transient | 10 dB or more | extracted | 22.4 dB | 22.0 dB | 22.1 dB | 20.4 dB | met |
| S11 with mismatch, 8 samples at tt | -10 dB or less | extracted | -20.3 dB worst | | | | met |
| noise figure with mismatch, 8 samples at tt | 4.5 dB or less | extracted | 2.34 dB worst | | | | met |
| stretch: noise figure at tt | 3 dB or less | extracted | 2.32 dB | | | | met |
| stretch: gain at tt | 15 dB or more | extracted | 22.4 dB | | | | met |

The codes in parentheses are the model's prediction and the transistor search's best code. The
power in parentheses is printed by the same transient at the other corners, which the
specification does not bound.

The trim bench also prints the model's own figures beside the transistors', at the best codes:

| figure | source | tt | ss_hot | ff_cold | ss_hot_rc_low |
|---|---|---|---|---|---|
| S11 minimum at the trimmed C_ex code | model | 2.464 GHz | 2.465 GHz | 2.427 GHz | 2.411 GHz |
| S11 minimum at the trimmed C_ex code | extracted | 2.456 GHz | 2.453 GHz | 2.425 GHz | 2.408 GHz |
| gain at 2.44 GHz | model | 22.5 dB | 22.1 dB | 22.2 dB | 20.5 dB |
| gain at 2.44 GHz | extracted | 22.4 dB | 22.0 dB | 22.1 dB | 20.4 dB |
| noise figure at 2.44 GHz | model | 2.34 dB | 2.97 dB | 1.75 dB | 3.23 dB |
| noise figure at 2.44 GHz | extracted | 2.32 dB | 2.98 dB | 1.68 dB | 3.17 dB |
| input 1 dB compression | model | -15.0 dBm | -14.9 dBm | -14.9 dBm | -14.4 dBm |

The planted faults are all caught in that run. The bias block with both gate feeds drawn 0.51 um
long in place of 100 um (in its layout script and schematic alike, so that it stays LVS-clean)
reads NF 4.12, 4.83, 3.42 and 5.29 dB at tt, ss_hot, ff_cold and ss_hot_rc_low and fails the
noise row. The tank bank with its divider gating left out (each bit's enable devices tied off,
again in both files) draws 39.7, 31.0, 51.1 and 39.6 uA with `en` low and fails the off-current
row at every corner. The C_ex bank with units 1 and 4 swapped moves the best code at tt from 3 to
6 while the model stays on 3. The bank with one via left out fails LVS in
`signoff run signoff/lna_cex_bank.toml`.

The specification asks for P1dB from a schematic transient. The row above runs on the extracted
blocks, which is the stricter case. The same deck on the schematic
(`signoff sim signoff/lna.toml p1db --corner CORNER --schematic --samples 0`, run on 2026-12-25
at commit 79785ad) gives -11.2, -13.4, -14.0 and -13.4 dBm at tt, ss_hot, ff_cold and
ss_hot_rc_low. Without the drawn blocks' wiring the schematic trims to C_ex codes 6, 4, 7 and 7
there, because the bank is centred on the extracted blocks.

The project's own rows (extracted), from the same run, hold the repairs of the circuit's reviews:

| row | limit | tt | ss_hot | ff_cold | ss_hot_rc_low |
|---|---|---|---|---|---|
| voltage between two terminals of any MOS over the supply, -22 dBm, tank code 0 and trimmed | 0.05 V or less | +0.018 V | +0.017 V | +0.019 V | +0.016 V |
| least Vds - Vdsat of the input devices and cascodes | 0.15 V or more | 0.350 V | 0.312 V | 0.391 V | 0.218 V |
| least cascode Vds - Vdsat at the -22 dBm output peak | 0.1 V or more | 0.563 V | 0.326 V | 0.816 V | 0.551 V |
| core current per side against 12 times the `iref` current | 3% or less | 0.85% | 0.40% | 2.14% | 0.20% |
| least of vdd less the `iref` pin's voltage (`iref_compliance`) | 0.4 V or more | 0.813 V | 0.610 V | 1.015 V | 0.627 V |
| Vsd less abs(Vdsat) of the PMOS that feeds the vcas branch (`vcas_source_margin`) | 0.05 V or more | 0.353 V | 0.109 V | 0.614 V | 0.241 V |
| core current against 12 times `iref` at the end of a start-up from zero (`startup`) | 3% or less | 0.82% | 0.35% | 2.11% | 0.18% |
| vcas against its operating point at the end of the same runs (`startup_vcas`) | 10 mV or less | 0.007 mV | 0.017 mV | 0.001 mV | 0.005 mV |
| vdd pin current with `en` low, worst of the reference on and off (`off_current`) | 1 uA or less | 0.031 uA | 0.0073 uA | 0.0022 uA | 0.034 uA |
| core current against 12 times `iref`, 10 us after `en` rises (`wakeup`) | 3% or less | 0.76% | 0.25% | 2.09% | 0.16% |

Two rows are sampled, each over 8 mismatch samples with fixed seeds at the corner where it has
the least room. The vcas source reads 0.068 to 0.123 V over abs(Vdsat) at ss_hot
(`vcas_source_margin_mismatch`, 0.05 V or more), and M1 and the cascodes 0.209 to 0.250 V over
Vdsat at ss_hot_rc_low (`headroom_mismatch`, 0.15 V or more). The signed core current error of
the same samples, a figure that gates nothing, has a mean of -0.65% and a sigma of 2.84% at
ss_hot (-3.3% to +5.1%) and -0.90% and 3.03% at ss_hot_rc_low. Its spread is set by the
replica's four fingers against the core's 24.

The `startup` deck runs two transients from zero at each corner, one with vdd ramped in 100 ns
together with the reference and one with the reference arriving 1 us later, each 12 us long. The
core current comes within 3% 4.8 to 6.2 us after the reference arrives, most of it the board's
10 pF DC blocks charging through the 100 kohm gate feeds (`doc/failures.rst`).

The `power_down` deck starts biased, holds `en` low from 1 us to 6 us, then raises it again. The
off current is read at the end of the off window, with the reference on (0.0022 to 0.034 uA) and
in a second run with it off (0.00004 to 0.0078 uA). The core current comes within 3% of its
final value 4.7 to 6.1 us after `en` rises, again mostly the DC blocks charging (the deck at
commit 960b1ab, which times the settling to that final value; the rows are unchanged). While
the IP is off with the reference on, the `iref` pin sinks the reference to vss at 17 to 35 mV.

Over 8 mismatch samples at tt, ff_cold and ss_hot_rc_low (the `power_down` deck with sampled
copies of its rows, run outside CI at commit 960b1ab) the off current stays at 0.034 uA or less
and the settling time moves by under 0.1 us. The core current 10 us after `en` rises then lies
up to 7.9% from 12 times `iref` (ff_cold), which is the core current's own mismatch spread at
the end of the run, the same spread as in `tran`; the `wakeup` row is held at the nominal
device, as `core_current` is.

The trim search chose these codes in that run:

| corner | C_ex code | tank code |
|---|---|---|
| tt | 3 | 2 |
| ss_hot | 2 | 1 |
| ff_cold | 5 | 3 |
| ss_hot_rc_low | 5 | 3 |

No C_ex code sits at 0 or 7. The tank sits on its top code at ff_cold and ss_hot_rc_low, where
the low MIM corner leaves the tank highest; the gain there is 22.1 and 20.4 dB.
`make crossings` runs the shortest benches at eight more corners (the skewed processes, slow and
cold, fast and hot at both supply ends, and fast devices with high passives); every row holds
there, and `doc/crossings.rst` gives each figure and its run (commit 960b1ab). The least headroom
there is 0.297 V (fs, 85 C, 1.62 V), the largest off current 0.099 uA (ff, 85 C, 1.98 V, reference
off) and the largest core current error 1.99% (ff, -40 C, 1.98 V, high passives).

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
devices of the two C_ex banks, and NF 1.68 dB. The same deck at -39 C
(`signoff sim signoff/lna.toml noise --corner ff_cold --at temp=-39 --samples 0`, run on
2026-12-25 at commit 79785ad) has every term finite and gives 1.69 dB.

## Layout

| block | size | area | wiring capacitance | picture |
|---|---|---|---|---|
| `lna_core` | 33.3 x 18.5 um | 615 um2 | 117 fF | `doc/layout_lna_core.png` |
| `lna_cex_bank`, one per side | 41.7 x 67.6 um | 2835 um2 | 163 fF | `doc/layout_lna_cex_bank.png` |
| `lna_tank_bank` | 45.0 x 156.2 um | 7036 um2 | 488 fF | `doc/layout_lna_tank_bank.png` |
| `lna_bias` | 138.4 x 152.1 um | 21075 um2 | 1869 fF | `doc/layout_lna_bias.png` |

The sizes are those that `make layout` prints, and the areas those that `signoff run` reports for
each block's own configuration, both at commit 79785ad. The wiring capacitance is the sum of the
extracted wire capacitors in `signoff extract` of each block's configuration at the same commit.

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
  (replica with its LVT cascodes, the four copy fingers, level shift, start-up and its enable
  device) and the two gate-filter MIMs in the middle; the power-down devices and the `en` pin at
  the top right; and twenty MIM units below, sixteen of the damped supply decoupling and four of
  the cascode gate filter. Of its 1869 fF, 974 fF sits on the decoupling node, 283 fF on vcas,
  124 fF on iref and about 13 fF on the `en` route.

Each block's own configuration (`signoff/lna_core.toml`, `signoff/lna_cex_bank.toml`,
`signoff/lna_tank_bank.toml`, `signoff/lna_bias.toml`) runs DRC, LVS and extraction and holds a
row on the block alone: the input devices' gm and gate capacitance, the bank's capacitance and Q
at codes 0 and 7, the tank bank's differential capacitance and Q at codes 0 and 3 and its supply
current with `en` low, and the bias block's replica gate voltage and vcas at 125 uA and its supply
current with `en` low.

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
`build/venv` from `requirements.txt` and draws the four blocks into `build/layout`. The main job
runs every bench of the amplifier at tt on the extracted blocks and prints S11, gain, NF, mu,
the stress and headroom figures, the start-up and power-down figures, P1dB, power and the
trimmed codes:

    make sim

The test command runs the Python tests, runs `signoff run` on each configuration in `signoff/`,
checks that every row that is not pending has a figure at each of its corners and samples, and
prints `signoff/pending`:

    make check

A bare `signoff sim` command needs the same two steps first, which `make sim` has already done:
`make venv` makes the environment that the benches' posts call by its path
(`build/venv/bin/python`), and `make layout` draws the blocks. After them every command below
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
| en | input | enable, high = on; static CMOS level with its threshold at 0.84 to 0.91 V (about vdd/2) and 23.6 to 23.9 fF of input capacitance over the three lock corners (a one-off ngspice run of both extracted leaves at commit 79785ad: a DC sweep of `en` and a 1 MHz AC run, not a committed bench); with it low the vdd pin draws 0.031, 0.0073, 0.0022 and 0.034 uA at tt, ss_hot, ff_cold and ss_hot_rc_low (worst of the reference on and off) and 0.099 uA or less over the crossings; after it rises the core current settles within 3% of its final value in 5.5, 6.1, 4.8 and 4.7 us at the same corners and ends within 0.76, 0.25, 2.09 and 0.16% of 12 times `iref` |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

With `en` low the mirror's PMOS gate goes to vdd, vcas and the replica's gate go to vss, the
start-up device is opened, the tank bank's bit inverters hold their dividers at vss, and the gate
feeds pull the input devices' gates low, so no MOS terminal is added on `inp` or `inn`. Held off
under a -22 dBm tone, no MOS has more than the supply plus 0.0068 V (tt) or 0.0072 V (ff_cold)
across two of its terminals (`signoff sim signoff/lna.toml stress --corner tt,ff_cold --at
en_on=0`, run on 2026-12-25 at commit 79785ad; a recorded figure, not a row). The C_ex banks need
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
| `cells/lna_bias.spice` | replica mirror with its gate at `iref` and LVT cascodes, the vcas branch (a copy of about half the reference in four stacked fingers, a mirror of two long PMOS, a level-shift resistor and a replica diode) with its start-up inverter, the power-down devices, gate feeds and damped supply decoupling |
| `cells/lna_tank_bank.spice` | fixed tank MIM, switched units of weight 1 and 2, bit inverters gated by `en` with hold dividers, R_tcm |
| `cells/lna.spice` | the blocks, Ls and tank inductors, wire-load estimates of the routes between blocks |
| `cells/ind_q.spice` | lumped inductor with a series loss set for its Q at 2.44 GHz |
| `layout/` | Magic scripts that draw the four blocks, sharing `layout/shapes.tcl` |
| `benches/` | board model, mixer load, trim search, the `sp`, `noise`, `stab`, `tran`, `startup`, `power_down`, `stress` and `p1db` decks, each drawn block's own deck, and the model's block fixtures and the trim bench's amplifier deck |
| `crossings/` | the configuration of the crossing corners |
| `lna/` | sizing, measurement, bench figures, the amplifier model and its trim bench, the stress pair list, the crossings and received-level runs, the datasheet plots, the layout pictures and the corner coverage check |
| `doc/` | datasheet with its plots, design review table, design failure notes, crossings, received level and layout pictures |

`benches/stress_pairs.inc` is generated by `build/venv/bin/python -m lna.stress` from the cells'
netlists and must be regenerated when a MOS is added or rewired; a test fails when it is out of
date.

The inductors are lumped models outside the drawn blocks; L_G is off-chip with a Q of 30, and Ls
and the tank inductors have a Q of 10.
