"""PCSNIM input sizing."""

import argparse
import math
from dataclasses import dataclass, fields

# Device figures: sky130_fd_pr__nfet_01v8 W 48 um, L 0.15 um, nf 24 (four units of
# six fingers), biased as in the amplifier at tt, 27 C and 1.8 V (1.5 mA per side,
# Vgs 0.917 V, Vds 0.347 V, Vsb 0.080 V, vcas 1.34 V from the replica). gm, Cgs, Cgd
# and Cgb come from an ngspice AC run of the device alone at that bias and 2.44 GHz,
# driving the gate, the drain, the source and the body in turn and reading the gate
# current. gm_cascode is the cascode's operating-point gm in an ngspice run of the
# whole amplifier.
DEVICE_GM = 12.41e-3
DEVICE_GM_CASCODE = 13.76e-3
DEVICE_CGS = 38.85e-15
DEVICE_CGD = 12.09e-15
DEVICE_CGB = 9.62e-15

# Gate of the input device, for the gate-resistance estimate. Poly sheet and poly
# contact resistance are those of the extraction section of the kit's Magic
# technology file (48.2 ohm per square, 152 ohm per contact).
FINGER_WIDTH = 2.0e-6
FINGER_COUNT = 24
GATE_LENGTH = 0.15e-6
POLY_SHEET = 48.2
POLY_CONTACT = 152.0
CONTACTS_PER_END = 2

# Induced gate noise coefficient of long-channel theory
GATE_NOISE_DELTA = 2.0

CODE_COUNT = 8
CODE_CENTRE = (CODE_COUNT - 1) / 2

SOLVER_STEPS = 200


@dataclass(frozen=True)
class Inputs:
    frequency: float = 2.44e9
    source_resistance: float = 50.0
    q_in: float = 3.0
    gm: float = DEVICE_GM
    gm_cascode: float = DEVICE_GM_CASCODE
    cgs: float = DEVICE_CGS
    cgd: float = DEVICE_CGD
    cgb: float = DEVICE_CGB
    c_pad: float = 60e-15
    c_wire: float = 15e-15
    c_block: float = 10e-12
    q_lg: float = 30.0
    q_ls: float = 10.0
    step_fraction: float = 0.088

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise TypeError(f"sizing input {field.name} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError(f"sizing input {field.name} must be a number, got {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"sizing input {field.name} must be positive and finite, got {value!r}")


SOURCES = {
    "frequency": "specification, band centre",
    "source_resistance": "specification, 100 ohm differential source",
    "q_in": "input Q chosen for Ct near 217 fF",
    "gm": "ngspice AC, tt 27 C",
    "gm_cascode": "ngspice operating point, tt 27 C",
    "cgs": "ngspice AC, tt 27 C",
    "cgd": "ngspice AC, tt 27 C",
    "cgb": "ngspice AC, tt 27 C",
    "c_pad": "receiver pad, board model",
    "c_wire": "wire-load estimate at the gate",
    "c_block": "board DC block",
    "q_lg": "specification, off-chip L_G",
    "q_ls": "specification, on-chip Ls",
    "step_fraction": "drawn bank, 19 fF step extracted at tt",
}

UNITS = {
    "frequency": (1e9, "GHz"),
    "source_resistance": (1.0, "ohm"),
    "q_in": (1.0, ""),
    "gm": (1e-3, "mS"),
    "gm_cascode": (1e-3, "mS"),
    "cgs": (1e-15, "fF"),
    "cgd": (1e-15, "fF"),
    "cgb": (1e-15, "fF"),
    "c_pad": (1e-15, "fF"),
    "c_wire": (1e-15, "fF"),
    "c_block": (1e-12, "pF"),
    "q_lg": (1.0, ""),
    "q_ls": (1.0, ""),
    "step_fraction": (0.01, "%"),
}


@dataclass(frozen=True)
class Network:
    ct: float
    p: float
    c_ex: float
    ls: float
    lg: float
    r_ls: float
    r_lg: float
    c_shunt: float


@dataclass(frozen=True)
class Bank:
    c_fixed: float
    c_unit: float

    def capacitance(self, code):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODE_COUNT:
            raise ValueError(f"C_ex code must be an integer from 0 to {CODE_COUNT - 1}, got {code!r}")
        return self.c_fixed + code * self.c_unit


def omega(inputs):
    return 2 * math.pi * inputs.frequency


def total_capacitance(inputs):
    return 1 / (2 * inputs.source_resistance * omega(inputs) * inputs.q_in)


def miller_capacitance(inputs):
    return inputs.cgd * (1 + inputs.gm / inputs.gm_cascode)


def shunt_capacitance(inputs, include_pad=True):
    c_pad = inputs.c_pad if include_pad else 0.0
    return c_pad + inputs.c_wire + miller_capacitance(inputs) + inputs.cgb


def branch_impedance(inputs, ct, ls, frequency=None):
    w = omega(inputs) if frequency is None else 2 * math.pi * frequency
    z_ct = 1 / (1j * w * ct)
    z_ls = w * ls / inputs.q_ls + 1j * w * ls
    return z_ct + z_ls + inputs.gm * z_ls * z_ct


def bare_network(inputs):
    """Size from the PCSNIM equations alone, without shunt or losses."""
    w0 = omega(inputs)
    ct = total_capacitance(inputs)
    p = inputs.cgs / ct
    c_ex = inputs.cgs * (1 / p - 1)
    if c_ex <= 0:
        raise ValueError(f"C_ex comes out at {c_ex * 1e15:.3g} fF: Cgs {inputs.cgs * 1e15:.3g} fF"
                         f" leaves no room in Ct {ct * 1e15:.3g} fF (Q_in {inputs.q_in:g})")
    ls = inputs.source_resistance * ct / inputs.gm
    lg = 1 / (w0**2 * ct) - ls
    if lg <= 0:
        raise ValueError(f"L_G comes out at {lg * 1e9:.3g} nH: Ls {ls * 1e9:.3g} nH alone"
                         f" resonates Ct {ct * 1e15:.3g} fF below the band (Q_in {inputs.q_in:g})")
    return Network(ct=ct, p=p, c_ex=c_ex, ls=ls, lg=lg, r_ls=0.0, r_lg=0.0, c_shunt=0.0)


def absorbed_network(inputs, include_pad=True):
    """Size Ls and L_G so that the gate node with its shunt and losses
    presents Rs at the source side of the DC block."""
    w0 = omega(inputs)
    ct = total_capacitance(inputs)
    p = inputs.cgs / ct
    c_ex = ct - inputs.cgs
    if c_ex <= 0:
        raise ValueError(f"C_ex comes out at {c_ex * 1e15:.3g} fF: Cgs {inputs.cgs * 1e15:.3g} fF"
                         f" leaves no room in Ct {ct * 1e15:.3g} fF (Q_in {inputs.q_in:g})")
    c_shunt = shunt_capacitance(inputs, include_pad)
    z_shunt = 1 / (1j * w0 * c_shunt)

    def gate_impedance(ls):
        z_branch = branch_impedance(inputs, ct, ls)
        return z_branch * z_shunt / (z_branch + z_shunt)

    # Bracket Ls between zero and the series resonance with Ct
    ls_high = 1 / (w0**2 * ct)
    if gate_impedance(ls_high).real < inputs.source_resistance:
        raise ValueError("no Ls up to series resonance reaches Rs through the shunt")

    # Alternate the Ls solve with the L_G loss it depends on
    r_lg = 0.0
    for _ in range(SOLVER_STEPS):
        target = inputs.source_resistance - r_lg
        low, high = 0.0, ls_high
        for _ in range(SOLVER_STEPS):
            middle = (low + high) / 2
            if gate_impedance(middle).real < target:
                low = middle
            else:
                high = middle
        ls = (low + high) / 2

        z_gate = gate_impedance(ls)
        lg = (1 / (w0 * inputs.c_block) - z_gate.imag) / w0
        if lg <= 0:
            raise ValueError(f"L_G comes out at {lg * 1e9:.3g} nH: the gate node is inductive"
                             f" after the shunt (Q_in {inputs.q_in:g})")
        r_lg_next = w0 * lg / inputs.q_lg
        if abs(r_lg_next - r_lg) < 1e-9 * inputs.source_resistance:
            r_lg = r_lg_next
            break
        r_lg = r_lg_next
    else:
        raise ValueError(f"L_G loss did not settle in {SOLVER_STEPS} steps")

    return Network(ct=ct, p=p, c_ex=c_ex, ls=ls, lg=lg, r_ls=w0 * ls / inputs.q_ls,
                   r_lg=r_lg, c_shunt=c_shunt)


def size_bank(inputs, network):
    """Centre the C_ex bank on the sized C_ex at code 3.5."""
    c_unit = inputs.step_fraction * network.ct
    c_fixed = network.c_ex - CODE_CENTRE * c_unit
    if c_fixed <= 0:
        raise ValueError("C_ex bank steps are too large for the sized C_ex")
    return Bank(c_fixed=c_fixed, c_unit=c_unit)


def induced_gate_noise_transconductance(inputs, delta=GATE_NOISE_DELTA, resistance=1.0):
    """G of the resistor and controlled-source equivalent: G^2 R = delta w0^2 Cgs^2/(5 gm)."""
    return omega(inputs) * inputs.cgs * math.sqrt(delta / (5 * inputs.gm * resistance))


def gate_resistance(finger_width=FINGER_WIDTH, finger_count=FINGER_COUNT, length=GATE_LENGTH,
                    sheet=POLY_SHEET, contact=POLY_CONTACT, contacts_per_end=CONTACTS_PER_END):
    """Gate resistance of fingers contacted at both ends, all in parallel.

    Each finger's distributed poly gives Rsh W/(12 L); its two ends' contacts
    add in parallel with each other.
    """
    for name, value in (("finger_width", finger_width), ("finger_count", finger_count),
                        ("length", length), ("sheet", sheet), ("contact", contact),
                        ("contacts_per_end", contacts_per_end)):
        if value is None or value <= 0:
            raise ValueError(f"gate resistance input {name} must be positive, got {value!r}")
    finger = sheet * finger_width / (12 * length) + contact / contacts_per_end / 2
    return finger / finger_count


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.sizing",
        description="Print the PCSNIM sizing of the input network and the C_ex bank at the"
                    " design's inputs. It takes no options.")
    parser.parse_args(arguments)
    inputs = Inputs()

    print("Sizing inputs")
    print(f"  {'input':<18} {'value':>10}  {'unit':<4} source")
    for field in fields(inputs):
        scale, unit = UNITS[field.name]
        value = getattr(inputs, field.name) / scale
        print(f"  {field.name:<18} {value:>10.4g}  {unit:<4} {SOURCES[field.name]}")

    bare = bare_network(inputs)
    absorbed = absorbed_network(inputs)
    print()
    print("Input network per side")
    print(f"  {'quantity':<18} {'bare':>10} {'absorbed':>10}")
    rows = [
        ("Ct (fF)", "ct", 1e-15),
        ("P", "p", 1.0),
        ("C_ex (fF)", "c_ex", 1e-15),
        ("Ls (nH)", "ls", 1e-9),
        ("L_G (nH)", "lg", 1e-9),
        ("R_Ls (ohm)", "r_ls", 1.0),
        ("R_LG (ohm)", "r_lg", 1.0),
        ("shunt (fF)", "c_shunt", 1e-15),
    ]
    for label, name, scale in rows:
        print(f"  {label:<18} {getattr(bare, name) / scale:>10.4g} "
              f"{getattr(absorbed, name) / scale:>10.4g}")

    print()
    print("Noise estimates")
    print(f"  induced gate noise G      {induced_gate_noise_transconductance(inputs) * 1e3:.3f} mS"
          f" with a 1 ohm resistor, delta {GATE_NOISE_DELTA:g}")
    print(f"  gate resistance           {gate_resistance():.2f} ohm,"
          f" {FINGER_COUNT} fingers of {FINGER_WIDTH * 1e6:g} um, {CONTACTS_PER_END} contacts per end")

    bank = size_bank(inputs, absorbed)
    print()
    print("C_ex bank per side")
    print(f"  C_fixed {bank.c_fixed * 1e15:.2f} fF, C_unit {bank.c_unit * 1e15:.2f} fF")
    print(f"  {'code':<6} {'C_ex (fF)':>10} {'Ct (fF)':>10}")
    for code in range(CODE_COUNT):
        c_ex = bank.capacitance(code)
        print(f"  {code:<6} {c_ex * 1e15:>10.2f} {(c_ex + inputs.cgs) * 1e15:>10.2f}")


if __name__ == "__main__":
    main()
