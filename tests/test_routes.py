# Route capacitance from the macro's netlist

import re
from pathlib import Path

import pytest

from lna import model, routes, trim

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "routes_macro.spice"
LEAF_FILES = [ROOT / "cells" / f"{leaf}.spice" for leaf in routes.LEAVES]


def progress(text):
    print(f"test_routes: {text}", flush=True)


def femtofarads(values):
    return {name: round(1e15 * value, 6) for name, value in values.items()}


def edited(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert len(re.findall(old, text, re.MULTILINE)) >= count
    path = tmp_path / "routes_macro.spice"
    path.write_text(re.sub(old, new, text, count=count, flags=re.MULTILINE))
    return path


# Known answers

@pytest.mark.parametrize("text, farads", [
    ("1.2f", 1.2e-15), ("4.5e-15", 4.5e-15), ("6.0F", 6e-15), ("0.002p", 2e-15),
    ("500e-18", 5e-16), ("3meg", 3e6), ("2MIL", 50.8e-6), (".5n", 5e-10), ("-1f", -1e-15),
])
def test_spice_numbers(text, farads):
    assert routes.spice_number(text) == pytest.approx(farads, rel=1e-12)


def test_flat_macro_gives_known_routes():
    found = routes.macro_routes(CASE)
    progress(f"routes {femtofarads(found.nets)} fF, leaves' own {femtofarads(found.leaves)} fF")
    assert found.flat
    assert femtofarads(found.nets) == {"inp": 20, "inn": 22, "srcp": 4, "srcn": 6, "outp": 10, "outn": 8}
    assert femtofarads(found.leaves) == {"inp": 10.75, "inn": 11.75, "srcp": 8, "srcn": 8,
                                         "outp": 15, "outn": 15}
    half = found.half_circuit()
    assert isinstance(half, model.Routes)
    assert (half.gate, half.source, half.out) == pytest.approx((21e-15, 5e-15, 9e-15), rel=1e-9)


def test_leaf_pins_come_from_the_macro_schematic():
    circuits = routes.read_subcircuits(CASE)
    schematic = routes.read_subcircuits(routes.MACRO_SCHEMATIC)[routes.MACRO]
    joined = routes.leaf_pins(schematic, circuits, CASE)
    progress(f"inp joins {joined['inp']}")
    assert joined["inp"] == [("xcore", "lna_core", "inp"), ("xcex_p", "lna_cex_bank", "g"),
                             ("xbias", "lna_bias", "gp")]
    assert joined["inn"] == [("xcore", "lna_core", "inn"), ("xcex_n", "lna_cex_bank", "g"),
                             ("xbias", "lna_bias", "gn")]
    assert joined["srcp"] == [("xcore", "lna_core", "srcp"), ("xcex_p", "lna_cex_bank", "s")]
    assert joined["outn"] == [("xcore", "lna_core", "outn"), ("xtank", "lna_tank_bank", "outn")]


def test_first_definition_of_a_cell_is_read():
    bank = routes.read_subcircuits(CASE)["lna_cex_bank"]
    assert routes.capacitance_at(bank, "g") == pytest.approx(3e-15)


def test_schematic_macro_has_no_routes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in [routes.MACRO_SCHEMATIC, *LEAF_FILES]))
    found = routes.macro_routes(netlist)
    progress(f"schematic macro: routes {femtofarads(found.nets)} fF")
    assert not found.flat
    assert set(found.nets.values()) == {0.0}
    assert found.half_circuit() == model.Routes(0.0, 0.0, 0.0)


def test_trim_prints_both_sides(capsys):
    trim.routes_of(CASE)
    text = capsys.readouterr().err
    print(text.strip())
    assert "trim: gate route: inp 20.00 fF after the leaves' own 10.75 fF, inn 22.00 fF" in text
    assert "trim: out route: outp 10.00 fF" in text and "schematic" not in text


# Bad input

def test_missing_net_fails(tmp_path):
    path = edited(tmp_path, r"\bsrcn\b", "srcx", count=0)
    with pytest.raises(routes.RouteError, match="lna_macro has no net srcn"):
        routes.macro_routes(path)


def test_missing_leaf_pin_fails(tmp_path):
    path = edited(tmp_path, r"^\.subckt lna_bias iref gp gn vcas en vdd vss$", ".subckt lna_bias iref gp gn vcas vdd vss")
    with pytest.raises(routes.RouteError, match="xbias joins 7 nets, but lna_bias"):
        routes.macro_routes(path)


@pytest.mark.parametrize("value", ["{croute}", "19x", "1.9.1f", "19e-15f", "f"])
def test_unparsed_value_fails(tmp_path, value):
    path = edited(tmp_path, r"^C24 inp vss 19e-15$", f"C24 inp vss {value}")
    with pytest.raises(routes.RouteError, match=re.escape(f"capacitor value {value!r} is not a number")):
        routes.macro_routes(path)


def test_capacitor_with_more_fields_fails(tmp_path):
    path = edited(tmp_path, r"^C24 inp vss 19e-15$", "C24 inp vss 19e-15 m=2")
    with pytest.raises(routes.RouteError, match="cannot read the capacitor"):
        routes.macro_routes(path)


@pytest.mark.parametrize("cell", ["lna_macro", "lna_bias", "lna_tank_bank"])
def test_missing_subcircuit_fails(tmp_path, cell):
    path = edited(tmp_path, rf"^\.subckt {cell}\b", ".subckt other_cell")
    with pytest.raises(routes.RouteError, match=f"holds no subcircuit {cell}"):
        routes.macro_routes(path)


def test_subcircuit_without_end_fails(tmp_path):
    path = edited(tmp_path, r"^\.ends lna_macro$", "", count=1)
    with pytest.raises(routes.RouteError, match="subcircuit lna_macro has no .ends"):
        routes.macro_routes(path)
