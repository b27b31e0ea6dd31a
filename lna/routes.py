"""Route capacitance of the macro."""

import re
from dataclasses import dataclass
from pathlib import Path

from lna.model import Routes

ROOT = Path(__file__).resolve().parent.parent
MACRO = "lna_macro"
MACRO_SCHEMATIC = ROOT / "cells" / "lna_macro.spice"
LEAVES = ("lna_core", "lna_cex_bank", "lna_bias", "lna_tank_bank")

# Macro nets of each half-circuit node, p side first
HALF_CIRCUIT_NETS = {"gate": ("inp", "inn"), "source": ("srcp", "srcn"), "out": ("outp", "outn")}
NETS = tuple(net for pair in HALF_CIRCUIT_NETS.values() for net in pair)

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
# A value takes an exponent or a scale, never both
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:(e[+-]?\d+)|(meg|mil|[tgkmunpf]))?")


class RouteError(ValueError):
    """A netlist that cannot give the route capacitances."""


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple


@dataclass(frozen=True)
class MacroRoutes:
    """Route capacitance at each macro net in farads, with the leaves' own pin capacitance that
    was taken off it."""

    nets: dict
    leaves: dict
    flat: bool

    def half_circuit(self):
        """The mean of the p and n sides at each node of the half-circuit."""
        return Routes(**{node: (self.nets[p] + self.nets[n]) / 2
                         for node, (p, n) in HALF_CIRCUIT_NETS.items()})


def spice_number(text):
    """A SPICE value such as 1.2f or 4.5e-15; anything else is an error."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise RouteError(f"capacitor value {text!r} is not a number")
    mantissa, exponent, scale = match.groups()
    return float(mantissa + (exponent or "")) * SCALES.get(scale, 1.0)


def logical_lines(text):
    """Lines with comments dropped, continuations joined and every name in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.sub(r"\s(\$|;).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RouteError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(path):
    """Every subcircuit of a netlist file by name. The first definition wins, as in ngspice,
    because signoff puts the extracted cells ahead of any schematic of the same name."""
    path = Path(path)
    found = {}
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise RouteError(f"{path}: subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise RouteError(f"{path}: cannot read '{line}'")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], tuple(ports), [])
        elif words[0] == ".ends":
            if current is None:
                raise RouteError(f"{path}: .ends outside a subcircuit")
            name, ports, body = current
            found.setdefault(name, Subcircuit(name, ports, tuple(body)))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise RouteError(f"{path}: subcircuit {current[0]} has no .ends")
    return found


def subcircuit(circuits, name, path):
    if name not in circuits:
        raise RouteError(f"{path} holds no subcircuit {name}")
    return circuits[name]


def capacitance_at(circuit, net):
    """Sum of every capacitor of a subcircuit that touches a net, in farads."""
    named = set(circuit.ports)
    for line in circuit.lines:
        named.update(word for word in line.split()[1:] if "=" not in word)
    if net not in named:
        raise RouteError(f"subcircuit {circuit.name} has no net {net}")
    total = 0.0
    for line in circuit.lines:
        if not line.startswith("c"):
            continue
        words = line.split()
        if len(words) != 4:
            raise RouteError(f"subcircuit {circuit.name}: cannot read the capacitor '{line}'")
        if net in words[1:3]:
            try:
                total += spice_number(words[3])
            except RouteError as error:
                raise RouteError(f"subcircuit {circuit.name}: {error} in '{line}'") from None
    return total


def instances(circuit):
    """Each instance of a subcircuit as (name, nodes, cell)."""
    found = []
    for line in circuit.lines:
        if line.startswith("x"):
            words = [word for word in line.split() if "=" not in word]
            found.append((words[0], tuple(words[1:-1]), words[-1]))
    return found


def leaf_pins(schematic, circuits, path):
    """The leaf pins that each route net joins in the macro's schematic, as (instance, cell, pin)."""
    joined = {net: [] for net in NETS}
    for instance, nodes, cell in instances(schematic):
        if cell not in LEAVES:
            raise RouteError(f"the macro's schematic places {cell}, which is no leaf")
        ports = subcircuit(circuits, cell, path).ports
        if len(ports) != len(nodes):
            raise RouteError(f"{instance} joins {len(nodes)} nets, but {cell} in {path} has {len(ports)} ports")
        for node, port in zip(nodes, ports):
            if node in joined:
                joined[node].append((instance, cell, port))
    bare = [net for net, pins in joined.items() if not pins]
    if bare:
        raise RouteError(f"the macro's schematic joins no leaf pin to {', '.join(bare)}")
    return joined


def macro_routes(netlist, schematic=MACRO_SCHEMATIC):
    """Route capacitance at each of the macro's nets in a netlist file.

    A flat extraction holds the leaves' own capacitance too, so the capacitance of each leaf pin
    that the macro's schematic joins to the net is taken off. A schematic macro instantiates the
    leaves, and its own capacitors are the routes.
    """
    circuits = read_subcircuits(netlist)
    macro = subcircuit(circuits, MACRO, netlist)
    flat = not any(cell in LEAVES for _, _, cell in instances(macro))
    nets = {net: capacitance_at(macro, net) for net in NETS}
    leaves = {net: 0.0 for net in NETS}
    if flat:
        drawn = subcircuit(read_subcircuits(schematic), MACRO, schematic)
        for net, pins in leaf_pins(drawn, circuits, netlist).items():
            for _, cell, pin in pins:
                leaves[net] += capacitance_at(subcircuit(circuits, cell, netlist), pin)
            nets[net] -= leaves[net]
    return MacroRoutes(nets=nets, leaves=leaves, flat=flat)
