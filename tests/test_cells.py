"""Netlist rules of the cells that signoff does not check."""

import re
from pathlib import Path

import pytest

from lna import stress

ROOT = Path(__file__).resolve().parent.parent
PORTS = {
    "lna_core": "inp inn srcp srcn scm outp outn vcas vss",
    "lna_cex_bank": "g s b0 b1 b2 vss",
    "lna_bias": "iref gp gn vcas en vdd vss",
    "lna_tank_bank": "outp outn tcm t0 t1 en vdd vss",
    "lna_macro": "inp inn srcp srcn scm outp outn tcm iref cex0 cex1 cex2 tank0 tank1 en vdd vss vss_rf",
}
LEAVES = ["lna_core", "lna_cex_bank", "lna_bias", "lna_tank_bank"]


def elements(path):
    return stress.element_lines(path.read_text())


def subcircuit_ports(path, name):
    for line in elements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return " ".join(word for word in words[2:] if "=" not in word)
    raise AssertionError(f"{path} has no .subckt {name}")


@pytest.mark.parametrize("name", list(PORTS))
def test_ports(name):
    ports = subcircuit_ports(ROOT / "cells" / f"{name}.spice", name)
    print(f"{name}: {ports}")
    assert ports == PORTS[name]


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_uses_kit_devices_only(name):
    devices = 0
    for line in elements(ROOT / "cells" / f"{name}.spice"):
        if line.startswith("."):
            continue
        words = line.split()
        assert words[0][0] in "xX", f"{name}: {words[0]} is not a kit device instance"
        model = [word for word in words[1:] if "=" not in word][-1]
        assert model.startswith("sky130_fd_pr__"), f"{name}: {words[0]} uses {model}"
        devices += 1
    print(f"{name}: {devices} kit devices")
    assert devices > 0


@pytest.mark.parametrize("name", LEAVES)
def test_every_mos_has_junction_areas(name):
    count = 0
    for line in elements(ROOT / "cells" / f"{name}.spice"):
        if re.search(r"sky130_fd_pr__[np]fet", line):
            count += 1
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=", line, re.IGNORECASE), f"{name}: no {key} in {line}"
    print(f"{name}: {count} MOS with ad, as, pd and ps")
    assert count > 0


def test_top_level_holds_the_macro_and_inductors_only():
    instances = []
    for path in (ROOT / "cells" / "lna.spice", ROOT / "cells" / "lna_macro.spice"):
        for line in elements(path):
            if line.startswith("."):
                continue
            words = line.split()
            assert words[0][0] in "xX", f"{path.name}: {words[0]} is not an instance"
            instances.append(words)
    models = [[word for word in words[1:] if "=" not in word][-1] for words in instances]
    print(f"instances: {[words[0] for words in instances]}")
    assert set(models) <= set(LEAVES) | {"lna_macro", "ind_q"}
    assert "lna_macro" in models


def test_top_level_is_no_subcircuit():
    text = (ROOT / "cells" / "lna.spice").read_text()
    assert not re.search(r"^\s*\.subckt", text, re.IGNORECASE | re.MULTILINE)


def test_no_multiplier_on_own_subcircuits():
    pattern = re.compile(r"^[xX].*\b(lna_[a-z_]+|ind_q|mixer_load)\b.*\bm\s*=", re.IGNORECASE)
    files = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "benches").glob("*.spice"))
    for path in files:
        for line in elements(path):
            assert not pattern.search(line), f"{path.name}: m= on {line}"
    print(f"{len(files)} netlists read")
