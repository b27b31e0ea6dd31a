# Held codes in the trim search

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lna import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = CASES / "trim_linear.spice"
HEADER = CASES / "model_linear_header.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def progress(text):
    print(f"test_trim_search: {text}", flush=True)


def run_search(folder, held):
    """Run the linear stand-in as signoff runs a deck, each held code before and after it."""
    params = [f".param {name}={value}" for name, value in held.items()]
    lines = ["* trim search with held codes", HEADER.read_text(), *params, f".include {DECK}",
             *params, ".param " + " ".join(f"spare{index}=0" for index in range(10)), ".end"]
    deck = folder / "search.sp"
    deck.write_text("\n".join(lines) + "\n")
    progress(f"ngspice on the linear stand-in, held {held or 'nothing'}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done, figures


def searched(text, name):
    return re.findall(rf"^trim: {name} \d+ ", text, re.MULTILINE)


def test_no_held_code_searches_both(tmp_path):
    done, figures = run_search(tmp_path, {})
    assert done.returncode == 0, done.stdout
    assert len(searched(done.stdout, "cex_code")) == 8
    assert len(searched(done.stdout, "tank_code")) == 4
    assert figures["cex_code"] == 3 and figures["tank_code"] == 2
    assert figures["cex_code_at_end"] == 0
    assert figures["driven_cex_code"] == pytest.approx(3, abs=1e-3)
    assert figures["driven_tank_code"] == pytest.approx(2, abs=1e-3)


def test_held_cex_code_skips_its_search(tmp_path):
    done, figures = run_search(tmp_path, {"cex_code": "5.0"})
    assert done.returncode == 0, done.stdout
    assert "cex_code held at 5" in done.stdout
    assert not searched(done.stdout, "cex_code")
    assert len(searched(done.stdout, "tank_code")) == 4
    assert figures["cex_code"] == 5
    assert figures["driven_cex_code"] == pytest.approx(5, abs=1e-3)
    assert figures["driven_tank_code"] == pytest.approx(figures["tank_code"], abs=1e-3)


def test_held_tank_code_searches_cex_around_it(tmp_path):
    done, figures = run_search(tmp_path, {"tank_code": "1.0"})
    assert done.returncode == 0, done.stdout
    assert "tank_code held at 1" in done.stdout
    assert len(searched(done.stdout, "cex_code")) == 8
    assert not searched(done.stdout, "tank_code")
    assert figures["tank_code"] == 1
    assert figures["driven_tank_code"] == pytest.approx(1, abs=1e-3)
    assert figures["driven_cex_code"] == pytest.approx(figures["cex_code"], abs=1e-3)


def test_both_codes_held(tmp_path):
    done, figures = run_search(tmp_path, {"cex_code": "6", "tank_code": "3"})
    assert done.returncode == 0, done.stdout
    assert not searched(done.stdout, "cex_code") and not searched(done.stdout, "tank_code")
    assert (figures["cex_code"], figures["tank_code"]) == (6, 3)
    assert (figures["driven_cex_code"], figures["driven_tank_code"]) == pytest.approx((6, 3), abs=1e-3)


@pytest.mark.parametrize("held, message", [
    ({"cex_code": "9.0"}, "Error: held cex_code 9 is outside 0 to 7"),
    ({"cex_code": "-2"}, "Error: held cex_code -2 is outside 0 to 7"),
    ({"tank_code": "4"}, "Error: held tank_code 4 is outside 0 to 3"),
    ({"cex_code": "3.5"}, "Error: held cex_code 3.5 is not a whole number"),
    ({"cex_code": "3", "tank_code": "1.25"}, "Error: held tank_code 1.25 is not a whole number"),
])
def test_bad_held_code_stops_the_run(tmp_path, held, message):
    done, figures = run_search(tmp_path, held)
    progress(f"exit {done.returncode}: {message}")
    assert done.returncode != 0
    assert re.search(rf"^{re.escape(message)}$", done.stdout, re.MULTILINE)
    assert "cex_code" not in figures and "tank_code" not in figures


# The trim bench takes no held code

def trim_environment(tmp_path, header_lines, extra):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", ".temp 27", ".param vdd=1.8", *header_lines]) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"} | extra
    return environment


@pytest.mark.parametrize("header_lines, extra, named", [
    ([".param cex_code=5.0"], {"SIGNOFF_CEX_CODE": "5.0"}, "cex_code=5.0"),
    ([".param tank_code=1.0"], {"SIGNOFF_TANK_CODE": "1.0"}, "tank_code=1.0"),
    ([".param iref_scale=1 cex_code=2"], {}, "cex_code=2"),
])
def test_trim_bench_refuses_a_held_code(tmp_path, header_lines, extra, named):
    environment = trim_environment(tmp_path, header_lines, extra)
    progress(f"python3 -m lna.trim with {named} held")
    result = subprocess.run([sys.executable, "-m", "lna.trim"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert f"held {named}" in result.stderr and not result.stdout
    assert not list(tmp_path.glob("*.log")), "no simulation may start"


def test_model_searches_as_the_deck_does():
    search = (ROOT / "benches/trim_search.inc").read_text()
    assert re.search(rf"^\s*alterparam tank_code = {model.SEARCH_TANK_CODE}$", search, re.MULTILINE)
    orders = re.findall(r"^\s*foreach code (.*)$", search, re.MULTILINE)
    assert orders == [" ".join(map(str, model.CEX_ORDER)), " ".join(map(str, model.TANK_ORDER))]
