"""Every net that a deck probes inside the macro exists in its netlists."""

import re
import subprocess
from pathlib import Path

import pytest

from lna import stress

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MACRO = "lna_macro"
GDS = ROOT / "build" / "layout" / f"{MACRO}.gds"
EXTRACTED = ROOT / "build" / "extracted" / f"{MACRO}.spice"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INNER = re.compile(r"\bxlna\.([a-z0-9_.]+)", re.IGNORECASE)
QUOTED = re.compile(r'"[^"]*"')


def progress(text):
    print(f"test_probes: {text}", flush=True)


def amplifier_decks():
    """Decks that place the macro through cells/lna.spice, each with the files it includes."""
    decks = {}
    for deck in sorted(BENCHES.glob("*.spice")):
        text = deck.read_text()
        included = INCLUDE.findall(text)
        if "cells/lna.spice" not in included:
            continue
        files = [deck] + [ROOT / name for name in included if name.endswith(".inc")]
        decks[deck.name] = files
    return decks


def probed_paths(files):
    """Paths below xlna that the files name, comments and quoted text left out."""
    paths = set()
    for path in files:
        for line in path.read_text().splitlines():
            if line.lstrip().startswith("*"):
                continue
            paths.update(name.lower().rstrip(".") for name in INNER.findall(QUOTED.sub("", line)))
    return paths


def flat_name(path):
    """The flat extraction's name of an inner net: xcore.xp becomes xcore_xp."""
    return path.replace(".", "_")


def subcircuit_nets(text, name):
    """Every net name in one subcircuit of a netlist: ports and element terminals."""
    nets = set()
    inside = False
    for line in stress.element_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == name
            if inside:
                nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def schematic_has(path):
    """Whether the schematic hierarchy under the macro holds the net of an inner path."""
    texts = [cell.read_text() for cell in sorted((ROOT / "cells").glob("*.spice"))]
    subcircuits = stress.read_subcircuits(texts)
    *instances, net = path.split(".")
    cell = MACRO
    for instance in instances:
        models = {name: model for name, _, model in subcircuits[cell]["instances"]}
        if instance not in models:
            return False
        cell = models[instance]
    return net in subcircuit_nets("\n".join(texts), cell.lower())


@pytest.fixture(scope="module")
def extracted():
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing; run make layout first")
    progress(f"signoff extract signoff/{MACRO}.toml {MACRO}")
    done = subprocess.run(["signoff", "extract", f"signoff/{MACRO}.toml", MACRO], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    if done.returncode != 0 or not EXTRACTED.is_file():
        pytest.fail(f"signoff extract failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")
    return EXTRACTED.read_text()


def test_decks_probe_inner_nets():
    decks = amplifier_decks()
    progress(f"{len(decks)} decks place the macro: {', '.join(decks)}")
    assert {"tran.spice", "stress.spice", "startup.spice"} <= set(decks)
    assert probed_paths(decks["tran.spice"]) >= {"vcas", "xcore.xp", "xbias.pbias"}


@pytest.mark.parametrize("deck", sorted(amplifier_decks()))
def test_probed_nets_are_in_the_schematic(deck):
    paths = sorted(probed_paths(amplifier_decks()[deck]))
    missing = [path for path in paths if not schematic_has(path)]
    progress(f"{deck}: {len(paths)} inner nets, {len(missing)} missing from the schematic")
    assert not missing, f"{deck} probes nets that the schematic lacks: {missing}"


@pytest.mark.parametrize("deck", sorted(amplifier_decks()))
def test_probed_nets_are_in_the_extraction(deck, extracted):
    nets = subcircuit_nets(extracted, MACRO)
    assert nets, f"{EXTRACTED.name} holds no .subckt {MACRO}"
    paths = sorted(probed_paths(amplifier_decks()[deck]))
    missing = [f"xlna.{path} as {flat_name(path)}" for path in paths if flat_name(path) not in nets]
    progress(f"{deck}: {len(paths)} inner nets, {len(missing)} missing from the extraction")
    assert not missing, f"{deck} probes nets that the extraction lacks: {missing}"


def test_flat_names_follow_the_path():
    assert flat_name("xcore.xp") == "xcore_xp"
    assert flat_name("vcas") == "vcas"
