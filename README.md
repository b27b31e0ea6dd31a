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
 iref -- lna_bias: replica mirror, res_high_po feeds to the gates, vcas divider, damped decoupling
```

## Results

Every figure below comes from the schematic (leaf blocks as transistors with wire-load
estimates, lumped inductors), made by `signoff run signoff/lna.toml` on 2026-12-24 on commit
2f0c41c. The verdict of that run is SIGNOFF OPEN: the trim rows are open because the model and its
trim bench are not built yet, and no block is drawn yet, so no row is signed off on an extracted
netlist.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| S11 across 2.40 to 2.48 GHz, after trim | -10 dB or less | -18.6 dB | -20.5 dB | -16.7 dB | met on the schematic |
| voltage gain at 2.44 GHz into the mixer load | 10 dB or more | 21.4 dB | 21.2 dB | 21.9 dB | met on the schematic |
| noise figure at 2.44 GHz, 290 K source | 4.5 dB or less | 2.40 dB | 3.04 dB | 1.67 dB | met on the schematic |
| mu, differential mode, 0.1 to 10 GHz | above 1 | 1.008 | 1.007 | 1.008 | met on the schematic |
| mu, common mode, 0.1 to 10 GHz | above 1 | 1.424 | 1.472 | 1.361 | met on the schematic |
| input 1 dB compression, schematic transient | -22 dBm or more | -12.2 dBm | -15.0 dBm | -12.4 dBm | met on the schematic |
| C_ex code, model against transistor sweep | 1 LSB or less | | | | open: no model yet |
| tank code, model against transistor sweep | 1 LSB or less | | | | open: no model yet |
| model S11 minimum against the transistors' | 1.5% or less | | | | open: no model yet |
| supply power, reference included | 12 mW or less at tt | 5.57 mW | (4.86 mW) | (6.32 mW) | met on the schematic |
| whole amplifier in transient at tt | 10 dB or more | 21.4 dB | | | met on the schematic |
| whole amplifier in transient | 10 dB or more | 21.4 dB | 21.2 dB | 21.9 dB | met on the schematic |
| S11 with mismatch, 8 samples at tt | -10 dB or less | -18.58 dB worst | | | met on the schematic |
| noise figure with mismatch, 8 samples at tt | 4.5 dB or less | 2.43 dB worst | | | met on the schematic |
| stretch: noise figure at tt | 3 dB or less | 2.40 dB | | | met on the schematic |
| stretch: gain at tt | 15 dB or more | 21.4 dB | | | met on the schematic |

The power in parentheses is printed by the same transient at the other corners, which the
specification does not bound. The codes chosen by the trim search in that run are:

| corner | C_ex code | tank code |
|---|---|---|
| tt | 4 | 2 |
| ss_hot | 2 | 1 |
| ff_cold | 6 | 3 |

No C_ex code sits at 0 or 7, which leaves two codes at ss_hot for the capacitance that extraction
will add. The tank sits on its top code at ff_cold. In the same run the differential output at
-22 dBm is 0.25 V peak per side or less at every corner, the common-mode feedback ratio is at
most 0.36 and the differential one at most 0.03.

The noise figure carries two estimates, because the kit's device cards model neither:
- induced gate noise, added at each input device as a 1 ohm resistor whose noise drives a
  transconductance of 3.49 mS across gate and source (delta = 2 at the typical operating point,
  uncorrelated with the drain noise, held at every corner). It is 0.7 to 0.8% of the output noise.
- gate resistance, 5 ohm in series with each gate. `python3 -m lna.sizing` estimates 3.7 ohm for
  25 fingers of 2 um with two poly contacts at each end.

The source resistors are simulated at the corner's temperature, and the noise figure is referred
to a 290 K source by scaling the source's own share of the output noise by 290/T.

## Using it

You need these tools on the machine:
- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- Python 3.11 with the packages of `requirements.txt`: NumPy, scikit-rf (its `se2gmm` does the
  mixed-mode conversion of the stability bench) and pytest.

The main job runs every bench of the amplifier at tt and prints S11, gain, NF, mu, P1dB, power and
the trimmed codes:

    make sim

The test command runs the Python tests, then `signoff run` on each configuration in `signoff/`,
checks that every row that is not pending has a figure at each of its corners, and prints
`signoff/pending`:

    make check

CI runs `bash .ci/run`, which installs what it needs and calls `make check`. `make sizing` prints the
PCSNIM sizing, and `make p1db-tank-codes` runs P1dB once at each tank code at tt, ff_cold, and
ff_cold at 85 C and 1.62 V.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential through the board's DC block and L_G; the gates sit at about 1 V DC at tt |
| outp, outn | output | RF output to the mixer input pair, AC coupled by the mixer; DC near vdd less 0.1 V |
| iref | input | reference current, 120 uA nominal, sunk by the replica mirror |
| cex0, cex1, cex2 | input | C_ex trim code, binary, cex0 the LSB; static CMOS levels |
| tank0, tank1 | input | tank trim code, binary, tank0 the LSB; static CMOS levels |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

The trim codes must be found at power-up by a search on the receiver. The benches do it by
sweeping the eight C_ex codes on the worst S11 across the band, then the four tank codes on the
gain at 2.44 GHz; a tie goes to the code nearer the middle (`benches/trim_search.inc`).

## Blocks and files

| file | contents |
|---|---|
| `cells/lna_core.spice` | input pair and cascodes, nfet_01v8 W 50 um in 25 fingers, and R_cm |
| `cells/lna_cex_bank.spice` | one side of C_ex: fixed MIM and switched units of weight 1, 2 and 4 |
| `cells/lna_bias.spice` | replica mirror, gate feeds, cascode divider and damped supply decoupling |
| `cells/lna_tank_bank.spice` | fixed tank MIM, switched units of weight 1 and 2, bit inverters, R_tcm |
| `cells/lna.spice` | the blocks, Ls and tank inductors, wire-load estimates |
| `cells/ind_q.spice` | lumped inductor with a series loss set for its Q at 2.44 GHz |
| `benches/` | board model, mixer load, trim search and the `sp`, `noise`, `stab` and `tran` decks |
| `lna/` | sizing, measurement, bench figures, the P1dB command and the corner coverage check |
| `doc/` | design review table and design failure notes |

The inductors are lumped models outside the drawn core; L_G is off-chip with a Q of 30, and Ls and
the tank inductors have a Q of 10.
