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
 iref -- lna_bias: replica mirror, res_high_po feeds to the gates, vcas level shift, damped decoupling
```

## Results

The core (`lna_core`) and both C_ex banks (`lna_cex_bank`) are drawn in Magic and simulated from
their extracted netlists (capacitance only). The bias block, the tank bank and the inductors are
still schematic: transistors, lumped inductors, and wire-load estimates for the routes between
blocks. Every figure below comes from `signoff run signoff/lna.toml` on 2026-12-24 at commit
d473218, with both extracted netlists in every bench, and reads SIGNOFF PASS. The source column
says what made each figure: "extracted" is a transistor bench on the extracted core and banks,
and "model" is `lna.model`, fitted in the same run to block simulations of the extracted blocks.
signoff itself labels the rows "met on the schematic", and the netlist column of
`build/signoff/lna/spec/values.csv` reads schematic, because the bias block and the tank bank are
not drawn; the run's own note names those two as the blocks simulated from their SPICE netlists.

| row | limit | source | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| S11 across 2.40 to 2.48 GHz, after trim | -10 dB or less | extracted | -20.8 dB | -19.2 dB | -18.8 dB | met |
| voltage gain at 2.44 GHz into the mixer load | 10 dB or more | extracted | 22.3 dB | 21.8 dB | 22.3 dB | met |
| noise figure at 2.44 GHz, 290 K source | 4.5 dB or less | extracted | 2.32 dB | 2.98 dB | 1.69 dB | met |
| mu, differential mode, 0.1 to 10 GHz | above 1 | extracted | 1.0076 | 1.0068 | 1.0071 | met |
| mu, common mode, 0.1 to 10 GHz | above 1 | extracted | 1.217 | 1.180 | 1.184 | met |
| input 1 dB compression, transient | -22 dBm or more | extracted | -13.4 dBm | -13.9 dBm | -13.4 dBm | met |
| C_ex code, model against transistor sweep | 1 LSB or less | model and extracted | 0 (3, 3) | 0 (2, 2) | 0 (5, 5) | met |
| tank code, model against transistor sweep | 1 LSB or less | model and extracted | 0 (2, 2) | 0 (1, 1) | 0 (3, 3) | met |
| model S11 minimum against the transistors', worst of 8 codes | 1.5% or less | model and extracted | 0.48% | 0.48% | 0.45% | met |
| supply power, reference included | 12 mW or less at tt | extracted | 5.68 mW | (4.82 mW) | (6.52 mW) | met |
| whole amplifier in transient at tt | 10 dB or more | extracted | 22.3 dB | | | met |
| whole amplifier in transient | 10 dB or more | extracted | 22.3 dB | 21.8 dB | 22.3 dB | met |
| S11 with mismatch, 8 samples at tt | -10 dB or less | extracted | -20.5 dB worst | | | met |
| noise figure with mismatch, 8 samples at tt | 4.5 dB or less | extracted | 2.33 dB worst | | | met |
| stretch: noise figure at tt | 3 dB or less | extracted | 2.32 dB | | | met |
| stretch: gain at tt | 15 dB or more | extracted | 22.3 dB | | | met |

The codes in parentheses are the model's prediction and the transistor search's best code. The
power in parentheses is printed by the same transient at the other corners, which the
specification does not bound.

The trim bench also prints the model's own figures beside the transistors', at the best codes:

| figure | source | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| S11 minimum at the trimmed C_ex code | model | 2.461 GHz | 2.460 GHz | 2.428 GHz |
| S11 minimum at the trimmed C_ex code | extracted | 2.453 GHz | 2.448 GHz | 2.426 GHz |
| gain at 2.44 GHz | model | 22.4 dB | 22.0 dB | 22.4 dB |
| gain at 2.44 GHz | extracted | 22.3 dB | 21.8 dB | 22.3 dB |
| noise figure at 2.44 GHz | model | 2.35 dB | 2.98 dB | 1.76 dB |
| noise figure at 2.44 GHz | extracted | 2.32 dB | 2.98 dB | 1.69 dB |
| input 1 dB compression | model | -15.1 dBm | -15.1 dBm | -15.0 dBm |

The planted faults are both caught in that run: the bias resistor with its w and l swapped fails
S11 at every corner, and the C_ex bank with units 1 and 4 swapped moves the best code at tt from 3
to 6 while the model stays on 3.

The specification asks for P1dB from a schematic transient. The row above runs on the extracted
blocks, which is the stricter case. The same deck on the schematic
(`signoff sim signoff/lna.toml p1db --corner CORNER --schematic`, run on 2026-12-24 at commit
811b770, whose circuit is the same) gives -12.8 dBm at tt, -13.1 dBm at ss_hot and -13.1 dBm at
ff_cold. Without the drawn blocks' wiring the schematic trims to C_ex codes 5, 4 and 7 there,
because the bank is centred on the extracted blocks.

The project's own rows (extracted), from the same run, hold the repairs of the circuit's reviews:

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| voltage between two terminals of any MOS over the supply, -22 dBm, tank code 0 and trimmed | 0.05 V or less | +0.017 V | +0.017 V | +0.018 V |
| least Vds - Vdsat of the input devices and cascodes | 0.15 V or more | 0.258 V | 0.235 V | 0.282 V |
| least cascode Vds - Vdsat at the -22 dBm output peak | 0.1 V or more | 0.689 V | 0.441 V | 0.948 V |
| core current per side against 12 times the `iref` current | 3% or less | 0.80% | 0.42% | 1.47% |

The trim search chose these codes in that run:

| corner | C_ex code | tank code |
|---|---|---|
| tt | 3 | 2 |
| ss_hot | 2 | 1 |
| ff_cold | 5 | 3 |

No C_ex code sits at 0 or 7. The tank sits on its top code at ff_cold, where the gain is 22.3 dB.
`make crossings` runs the shortest benches at nine more corners (the skewed processes, slow and
cold, fast and hot at both supply ends, and the passives against the transistor extremes); every
row holds there, and `doc/crossings.rst` gives each figure and its run.

The noise figure carries two estimates, because the kit's device cards model neither:
- induced gate noise, added at each input device as a 1 ohm resistor whose noise drives a
  transconductance of 3.49 mS across gate and source (delta = 2, uncorrelated with the drain
  noise, held at every corner). `python3 -m lna.sizing` gives 3.38 mS at tt, so the estimate is
  on the safe side, about 0.1 dB pessimistic at the other corners. In the same run it is 0.6 to
  0.8% of the output noise (`nf_gate_induced_share_pct`).
- gate resistance, 5 ohm in series with each gate. `python3 -m lna.sizing` estimates 3.8 ohm for
  24 fingers of 2 um with two poly contacts at each end, which the layout draws.

The source resistors are simulated at the corner's temperature, and the noise figure is referred
to a 290 K source by scaling the source's own share of the output noise by 290/T.

## Layout

| block | size | area | picture |
|---|---|---|---|
| `lna_core` | 33.3 x 18.5 um | 615 um2 | `doc/layout_lna_core.png` |
| `lna_cex_bank`, one per side | 41.7 x 67.6 um | 2835 um2 | `doc/layout_lna_cex_bank.png` |

The sizes are those that `make layout` prints, and the areas those that `signoff run` reports for
each block's configuration, both in the same CI run at commit 811b770. The input pair is
four units per side in a common-centroid array (ABBA over BAAB) with shorted dummies at both
ends, gate contacts at both ends of every 2 um finger, and the cascodes above and below. The bank
holds its seven unit MIMs common-centroid inside a ring of shorted dummy units, with the switches,
their hold resistors and the three gate feeds under the array. `signoff extract` on each block's
configuration (2026-12-24, commit 8a1b2d6) gives 117 fF of wiring capacitance in the core
(17.5 fF on each gate, 21.0 fF on each source, 32.3 fF on each cascode source) and 163 fF in
each bank (21.6 fF on g, 65.7 fF on s). Each block's own configuration
(`signoff/lna_core.toml`, `signoff/lna_cex_bank.toml`) runs DRC, LVS and extraction and holds a
row on the block alone: the input devices' gm and gate capacitance, and the bank's capacitance
and Q at codes 0 and 7.

![lna_core](doc/layout_lna_core.png)

![lna_cex_bank](doc/layout_lna_cex_bank.png)

## Using it

You need these tools on the machine:
- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45, Magic, Netgen and the SKY130 PDK under `$PDK_ROOT`.
- Python 3.11. The Makefile makes its own environment in `build/venv` from `requirements.txt`:
  NumPy, scikit-rf (its `se2gmm` does the mixed-mode conversion of the stability bench), pytest,
  KLayout's Python module (for the layout pictures) and Matplotlib (for the datasheet plots).

The main job draws both blocks, then runs every bench of the amplifier at tt on the extracted
blocks and prints S11, gain, NF, mu, the stress and headroom figures, P1dB, power and the trimmed
codes:

    make sim

The test command runs the Python tests, draws both blocks, runs `signoff run` on each
configuration in `signoff/`, checks that every row that is not pending has a figure at each of
its corners, and prints `signoff/pending`:

    make check

CI runs `bash .ci/run`, which checks for the machine's tools and calls both. `make layout` draws
the blocks into `build/layout`, `make crossings` reruns the crossing corners and rewrites
`doc/crossings.rst`, `make sizing` prints the PCSNIM sizing, and `make datasheet` redraws the
datasheet's plots and the layout pictures from the last `signoff run` of the amplifier in
`build/signoff/lna`. `doc/datasheet.rst` is the user guide: ports, trim procedure, the model,
noise, power and layout.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential through the board's DC block and L_G; the gates sit at about 1 V DC at tt |
| outp, outn | output | RF output to the mixer input pair, AC coupled by the mixer; DC about 0.3 V below vdd, set by R_tcm (100 ohm at 3 mA) |
| iref | input | reference current, 125 uA nominal (1.5 mA per side), sunk by the replica mirror; the pin sits at 1.35 to 1.46 V over the three corners (`tran.iref_v` in the CI run above) and 1.32 to 1.49 V over the crossings (`doc/crossings.rst`), so the source feeding it needs to work with 0.14 V across it at 1.62 V |
| cex0, cex1, cex2 | input | C_ex trim code, binary, cex0 the LSB; static CMOS levels |
| tank0, tank1 | input | tank trim code, binary, tank0 the LSB; static CMOS levels |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

The trim codes come from the model's prediction for the die's process and temperature, confirmed
on the receiver against the neighbouring codes (`doc/datasheet.rst`, section Trimming). The
benches search every code on the transistors: the eight C_ex codes on the worst S11 across the
band, then the four tank codes on the gain at 2.44 GHz; a tie goes to the code nearer the middle
(`benches/trim_search.inc`). The trim bench (`python3 -m lna.trim`) holds the model's codes to
that search.

## Blocks and files

| file | contents |
|---|---|
| `cells/lna_core.spice` | input pair, four units of six 2 um fingers per side (48 um), cascodes, and R_cm |
| `cells/lna_cex_bank.spice` | one side of C_ex: fixed MIM, switched units of weight 1, 2 and 4, hold resistors and gate feeds |
| `cells/lna_bias.spice` | replica mirror, level shift for vcas, gate feeds and damped supply decoupling |
| `cells/lna_tank_bank.spice` | fixed tank MIM, switched units of weight 1 and 2, bit inverters with hold dividers, R_tcm |
| `cells/lna.spice` | the blocks, Ls and tank inductors, wire-load estimates of the routes between blocks |
| `cells/ind_q.spice` | lumped inductor with a series loss set for its Q at 2.44 GHz |
| `layout/` | Magic scripts that draw `lna_core` and `lna_cex_bank` |
| `benches/` | board model, mixer load, trim search, the `sp`, `noise`, `stab`, `tran`, `stress` and `p1db` decks, each drawn block's own deck, and the model's block fixtures and the trim bench's amplifier deck |
| `crossings/` | the configuration of the crossing corners |
| `lna/` | sizing, measurement, bench figures, the amplifier model and its trim bench, the stress pair list, the crossings run, the datasheet plots, the layout pictures and the corner coverage check |
| `doc/` | datasheet with its plots, design review table, design failure notes, crossings and layout pictures |

`benches/stress_pairs.inc` is generated by `python3 -m lna.stress` from the cells' netlists and
must be regenerated when a MOS is added or rewired; a test fails when it is out of date.

The inductors are lumped models outside the drawn core; L_G is off-chip with a Q of 30, and Ls and
the tank inductors have a Q of 10.
