# Amplifier model and trim bench tests

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna import measure, model, routes, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "model_linear_cells.spice"
HEADER = CASES / "model_linear_header.spice"


def progress(text):
    print(f"test_model: {text}", flush=True)


# Linear stand-ins through ngspice

# Routes of the linear amplifier, the old wire-load estimates, placed in its deck and given to
# its model alike
LINEAR_ROUTES = {"gate": 5e-15, "source": 5e-15, "out": 10e-15}
ROUTE_LINES = ["Croute_gate_p inp vss 5f", "Croute_gate_n inn vss 5f",
               "Croute_source_p srcp vss 5f", "Croute_source_n srcn vss 5f",
               "Croute_out_p outp vss 10f", "Croute_out_n outn vss 10f"]


def amplifier_routes():
    """The routes of the linear amplifier: the macro schematic's own (none) and the deck's."""
    top = routes.read_subcircuits(ROOT / "cells/lna_macro.spice")["lna_macro"]
    own = [routes.capacitance_at(top, net) for net in ("inp", "srcp", "outp")]
    return model.Routes(*(value + LINEAR_ROUTES[name] for value, name in zip(own, ("gate", "source", "out"))))


def linear_blocks(folder, cells=CELLS):
    progress(f"block runs of {cells.name} in {folder}")
    trim.simulate_blocks(folder, HEADER, cells, 27.0)
    return model.Model.from_folder(folder, amplifier_routes())


def linear_minimum(folder, code, cells=CELLS, extra=()):
    """S11 minimum of the whole linear amplifier from a plain ngspice AC sweep."""
    name = f"amplifier_code{code}" + ("_extra" if extra else "")
    deck = folder / f"{name}.sp"
    trim.write_deck(deck, "linear amplifier", [HEADER, cells, ROOT / "cells/ind_q.spice",
                                               ROOT / "cells/lna_macro.spice", ROOT / "cells/lna.spice",
                                               ROOT / "benches/board.spice"], [
        "Vsupply vsup 0 {vdd}",
        "Vrefsup vref 0 {vdd}",
        "Iref vref iref_src {iref_scale*125u}",
        "Vdrv_p drv_p 0 dc 0 ac 0.5",
        "Vdrv_n drv_n 0 dc 0 ac 0.5 180",
        "Rsrc_p drv_p src_p 50",
        "Rsrc_n drv_n src_n 50",
        "Xmixer outp outn vss mixer_load",
        *ROUTE_LINES,
        *extra,
        ".control",
        "set num_threads=1",
        f"alterparam cex_code = {code}",
        "reset",
        "ac lin 1201 1.9g 3.1g",
        "let vin_p = v(src_p)",
        "let vin_n = v(src_n)",
        "let iin_p = -i(vdrv_p)",
        "let iin_n = -i(vdrv_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}_s11 vin_p vin_n iin_p iin_n",
        ".endc",
    ])
    trim.run_ngspice(folder, deck, [f"{name}_s11"])
    data = measure.read_wrdata(folder / f"{name}_s11")
    impedance = (data["vin_p"] - data["vin_n"]) / ((data["iin_p"] - data["iin_n"]) / 2)
    return model.minimum_frequency(data["frequency"], measure.s11_db(impedance, 100.0))


@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linear")
    return folder, linear_blocks(folder)


def test_linear_network_minimum_matches_ngspice(linear):
    folder, fitted = linear
    for code in (1, 3, 5):
        expected = linear_minimum(folder, code)
        predicted = fitted.s11_minimum(code)
        error = abs(predicted / expected - 1)
        progress(f"code {code}: model {predicted / 1e9:.4f} GHz, ngspice {expected / 1e9:.4f} GHz")
        assert error < 0.002


def test_gate_route_moves_the_s11_minimum_as_in_ngspice(linear):
    folder, fitted = linear
    own = fitted.routes
    routed = model.Model(fitted.first, fitted.second, model.Routes(own.gate + 20e-15, own.source, own.out))
    shift = 100 * (1 - routed.s11_minimum(3) / fitted.s11_minimum(3))

    # Add the same 20 fF at each gate pin of the amplifier that the fit stands for
    extra = ["Croute_p inp vss 20f", "Croute_n inn vss 20f"]
    simulated = 100 * (1 - linear_minimum(folder, 3, extra=extra) / linear_minimum(folder, 3))
    progress(f"20 fF on each gate at code 3: model moves the S11 minimum down {shift:.3f}%,"
             f" ngspice {simulated:.3f}% over the amplifier's own routes")

    # The stand-ins have a smaller gate sensitivity than the extracted blocks
    assert 1.0 < shift < 1.5
    assert abs(shift - simulated) < 0.01


def test_gate_route_moves_the_extracted_s11_minimum_about_three_percent():
    # Block runs of the extracted leaves at tt, with the routes the macro gave in the same run
    folder = CASES / "model_blocks_tt"
    bare = model.Model.from_folder(folder, model.Routes(gate=0.0, source=2e-15, out=10.6e-15))
    routed = model.Model(bare.first, bare.second, model.Routes(gate=20e-15, source=2e-15, out=10.6e-15))
    shifts = {code: 100 * (1 - routed.s11_minimum(code) / bare.s11_minimum(code)) for code in range(8)}
    progress("20 fF on each gate, extracted blocks at tt: "
             + ", ".join(f"code {code} {shift:.2f}%" for code, shift in shifts.items()))
    assert 2.5 < shifts[3] < 3.5
    assert all(2.0 < shift < 4.0 for shift in shifts.values())


def test_routes_enter_each_half_circuit_node(linear):
    _, fitted = linear
    blocks = fitted.blocks()
    for node, index in (("gate", model.NODE_GATE), ("source", model.NODE_SOURCE_PIN), ("out", model.NODE_OUT)):
        values = {"gate": 0.0, "source": 0.0, "out": 0.0}
        bare = model.Model(fitted.first, fitted.second, model.Routes(**values))
        values[node] = 1e-12
        routed = model.Model(fitted.first, fitted.second, model.Routes(**values))
        difference = (routed.matrix(blocks, model.F0, 3, 2, False) - bare.matrix(blocks, model.F0, 3, 2, False))
        expected = np.zeros_like(difference)
        expected[index, index] = 2j * math.pi * model.F0 * 1e-12
        assert np.allclose(difference, expected, rtol=0, atol=1e-12), node


def scaled(blocks, core=None, bank=1.0):
    values = {}
    if core is not None:
        values["core"] = core(blocks.core)
    if bank != 1.0:
        for name in ("bank_code0", "bank_code7"):
            admittance = getattr(blocks, name)
            values[name] = model.Admittance(admittance.g0 * bank, admittance.g2 * bank, admittance.c * bank)
    return dataclasses.replace(blocks, **values)


def double_gm(core):
    g0 = core.g0.copy()
    g0[1:, :2] *= 2
    return model.Admittance(g0, core.g2, core.c)


def double_gate_capacitance(core):
    c = core.c.copy()
    c[:2, :2] *= 2
    return model.Admittance(core.g0, core.g2, c)


def test_twofold_error_in_gm_or_ct_moves_the_code(linear):
    _, fitted = linear
    nominal = fitted.predict_cex_code()
    progress(f"nominal C_ex code {nominal}")

    gm = model.Model(scaled(fitted.first, core=double_gm), scaled(fitted.second, core=double_gm), fitted.routes)
    ct = model.Model(scaled(fitted.first, core=double_gate_capacitance, bank=2.0),
                     scaled(fitted.second, core=double_gate_capacitance, bank=2.0), fitted.routes)
    progress(f"twice gm: code {gm.predict_cex_code()}, twice Ct: code {ct.predict_cex_code()}")
    assert gm.predict_cex_code() != nominal

    # Twice the capacitance pulls the resonance down, so the bank must shrink
    assert ct.predict_cex_code() < nominal
    assert ct.s11_minimum(0) < fitted.s11_minimum(0)


def test_model_keeps_design_weights_of_a_swapped_bank(linear, tmp_path):
    folder, fitted = linear
    text = CELLS.read_text()
    swapped = re.sub(r"(XS0 sw0 s )b0", r"\1b2", text)
    swapped = re.sub(r"(XS2[a-d] sw2[a-d] s )b2", r"\1b0", swapped)
    assert swapped.count("s b0 vss unit_switch") == 4
    cells = tmp_path / "model_swapped_cells.spice"
    cells.write_text(swapped)
    other = linear_blocks(tmp_path, cells)

    # Codes 0 and 7 are unchanged, so the model cannot see the swap
    assert other.predict_cex_code() == fitted.predict_cex_code()
    assert np.allclose(other.bank(other.first, 1).c, fitted.bank(fitted.first, 1).c, rtol=1e-3)

    # The swapped amplifier itself has code 1 where code 4 was
    moved = linear_minimum(tmp_path, 1, cells)
    assert abs(moved / linear_minimum(folder, 4) - 1) < 0.002
    assert abs(moved / fitted.s11_minimum(1) - 1) > 0.02


# Known answers

def test_admittance_fit_is_exact_on_its_own_form():
    frequency = np.linspace(1.9e9, 3.1e9, 25)
    truth = model.Admittance(np.array([[2e-3, -1e-3]]), np.array([[5e-4, 0.0]]), np.array([[100e-15, -40e-15]]))
    samples = np.array([truth(f) for f in frequency])
    fit = model.Admittance.fit(frequency, samples)
    assert np.allclose(fit.g0, truth.g0) and np.allclose(fit.g2, truth.g2) and np.allclose(fit.c, truth.c)
    assert fit.error(frequency, samples) < 1e-12


def test_minimum_frequency_of_a_parabola():
    frequency = np.linspace(2.0e9, 3.0e9, 101)
    for centre in (2.4437e9, 2.5563e9):
        power = 0.01 + ((frequency - centre) / 1e9) ** 2
        found = model.minimum_frequency(frequency, 10 * np.log10(power))
        assert abs(found - centre) < 1e3
    with pytest.raises(model.ModelError, match="edge"):
        model.minimum_frequency(frequency, 10 * np.log10(0.01 + ((frequency - 3.2e9) / 1e9) ** 2))


def test_other_temperature_is_the_far_end():
    assert model.nominal_other_temperature(27) == -40
    assert model.nominal_other_temperature(85) == -40
    assert model.nominal_other_temperature(-40) == 85


def test_tie_goes_to_the_middle(linear):
    _, fitted = linear

    class Flat(model.Model):
        def s11_db(self, frequency, cex_code, tank_code=2, temperature=None):
            return np.full(np.size(frequency), -20.0 if cex_code in (2, 5) else -15.0)

    class Better(Flat):
        def s11_db(self, frequency, cex_code, tank_code=2, temperature=None):
            return super().s11_db(frequency, cex_code) - (0.1 if cex_code == 5 else 0.0)

    # Codes 2 and 5 tie, and 2 is nearer the middle; a slightly better 5 wins
    assert Flat(fitted.first, fitted.second, fitted.routes).predict_cex_code() == 2
    assert Better(fitted.first, fitted.second, fitted.routes).predict_cex_code() == 5


def test_constants_equal_the_netlists():
    board = (ROOT / "benches/board.spice").read_text()
    top = (ROOT / "cells/lna.spice").read_text()
    noise = (ROOT / "benches/noise.spice").read_text()
    assert re.search(r"\.param lg=13\.3n rgate=5\b", board)
    assert (model.LG_H, model.RGATE_OHM) == (13.3e-9, 5.0)
    assert re.search(r"XLg_p lg_p gate_p ind_q l=\{lg\} q=30", board) and model.LG_Q == 30
    assert re.search(r"Cblk_p src_p lg_p 10p", board) and model.BLOCK_F == 10e-12
    assert re.search(r"Cpad_p gate_p vss 60f", board) and model.PAD_F == 60e-15
    assert re.search(r"XLs_p srcp scm ind_q l=1\.6n q=10", top) and (model.LS_H, model.LS_Q) == (1.6e-9, 10)
    assert re.search(r"XLt_p outp tcm ind_q l=2n q=10", top) and (model.TANK_H, model.TANK_Q) == (2e-9, 10)
    assert re.search(r"\.param gig=3\.49m", noise) and model.GATE_NOISE_S == 3.49e-3


# Bad input

def test_missing_block_file_fails(linear, tmp_path):
    folder, _ = linear
    for path in folder.glob("blocks_*"):
        shutil.copy(path, tmp_path)
    (tmp_path / "blocks_core_t1").unlink()
    with pytest.raises(FileNotFoundError, match="blocks_core_t1"):
        model.Model.from_folder(tmp_path, amplifier_routes())


def test_garbled_or_short_block_file_fails(linear, tmp_path):
    folder, _ = linear
    for path in folder.glob("blocks_*"):
        shutil.copy(path, tmp_path)
    lines = (tmp_path / "blocks_passive_t0").read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    (tmp_path / "blocks_passive_t0").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="non-numeric"):
        model.Model.from_folder(tmp_path, amplifier_routes())

    shutil.copy(folder / "blocks_passive_t0", tmp_path)
    noise = (tmp_path / "blocks_noise_t0").read_text().replace("core_noise", "other_noise")
    (tmp_path / "blocks_noise_t0").write_text(noise)
    with pytest.raises(model.ModelError, match="core_noise"):
        model.Model.from_folder(tmp_path, amplifier_routes())


def test_same_temperature_twice_fails(linear):
    _, fitted = linear
    with pytest.raises(model.ModelError, match="different temperatures"):
        model.Model(fitted.first, fitted.first, fitted.routes)


def test_trim_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "lna.trim"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and not result.stdout


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    trim.write_deck(deck, "broken", [], ["R1 a 0 1k", ".control", "let x = v(nonexistent)", ".endc"])
    with pytest.raises(trim.TrimError, match="error"):
        trim.run_ngspice(tmp_path, deck, [])


@pytest.mark.parametrize("temperature, message", [
    (150.0, "150 C is outside -40 to 85 C"),
    (-300.0, "-300 C is outside -40 to 85 C"),
    (math.nan, "not a finite number"),
    ("warm", "not a number"),
])
def test_temperature_outside_the_range_fails(linear, temperature, message):
    _, fitted = linear
    progress(f"model at {temperature!r}")
    for ask in (lambda: fitted.predict_codes(temperature), lambda: fitted.nf_db(3, 2, temperature),
                lambda: model.nominal_other_temperature(temperature)):
        with pytest.raises(model.ModelError, match=message):
            ask()


def test_temperature_at_the_ends_of_the_range_is_taken(linear):
    _, fitted = linear
    for temperature in (-40, 85.0):
        assert math.isfinite(fitted.nf_db(3, 2, temperature))


@pytest.mark.parametrize("cex, tank, message", [
    (3.5, 2, "C_ex code 3.5 is not a whole number"),
    (8, 2, "C_ex code 8 is outside 0 to 7"),
    (-1, 2, "C_ex code -1 is outside 0 to 7"),
    (3, 4, "tank code 4 is outside 0 to 3"),
    (3, 1.5, "tank code 1.5 is not a whole number"),
    (math.nan, 2, "C_ex code nan is not a whole number"),
    ("3", 2, "C_ex code '3' is not a number"),
])
def test_code_that_is_not_whole_or_out_of_range_fails(linear, cex, tank, message):
    _, fitted = linear
    progress(f"model at codes {cex!r} and {tank!r}")
    for ask in (lambda: fitted.gain_db(cex, tank), lambda: fitted.s11_db([2.44e9], cex, tank),
                lambda: fitted.nf_db(cex, tank), lambda: fitted.compression_dbm(cex, tank)):
        with pytest.raises(model.ModelError, match=re.escape(message)):
            ask()


def test_whole_float_code_is_taken(linear):
    _, fitted = linear
    assert fitted.gain_db(3.0, 2.0) == fitted.gain_db(3, 2)
    assert fitted.gain_db(np.int64(3), np.float64(2)) == fitted.gain_db(3, 2)


@pytest.mark.parametrize("name", list(model.BLOCK_FILES))
def test_block_file_cut_at_a_line_fails(linear, tmp_path, name):
    folder, _ = linear
    for path in folder.glob("blocks_*"):
        shutil.copy(path, tmp_path)
    path = tmp_path / f"blocks_{name}_t1"
    lines = path.read_text().splitlines()
    rows = model.BLOCK_FILES[name][0]
    cut = lines[:-1] if rows > 1 else lines[:1]
    path.write_text("\n".join(cut) + "\n")
    progress(f"{path.name} cut from {len(lines) - 1} to {len(cut) - 1} rows")
    with pytest.raises((model.ModelError, measure.MeasurementError), match=path.name):
        model.Model.from_folder(tmp_path, amplifier_routes())


def test_block_file_short_of_a_column_fails(linear, tmp_path):
    folder, _ = linear
    for path in folder.glob("blocks_*"):
        shutil.copy(path, tmp_path)
    path = tmp_path / "blocks_gate_sweep_t0"
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="gate_drive, drain_a"):
        model.Model.from_folder(tmp_path, amplifier_routes())

    shutil.copy(folder / "blocks_gate_sweep_t0", tmp_path)
    path = tmp_path / "blocks_passive_t0"
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="bias_y as the wrong kind"):
        model.Model.from_folder(tmp_path, amplifier_routes())


def test_block_shapes_equal_the_decks():
    blocks = (ROOT / "benches/model_blocks.spice").read_text()
    curves = (ROOT / "benches/model_curves.spice").read_text()
    assert re.search(rf"^\s*ac lin {model.AC_POINTS} ", blocks, re.MULTILINE)
    assert re.search(r"^\s*dc v\.xcore_dc\.vsweep_p -0\.15 0\.15 0\.005$", curves, re.MULTILINE)
    assert model.GATE_SWEEP_POINTS == round(0.3 / 0.005) + 1
    assert re.search(r"^\s*dc v\.xcore_dc\.vout_p 0\.1 1\.7 0\.01$", curves, re.MULTILINE)
    assert model.OUT_SWEEP_POINTS == round(1.6 / 0.01) + 1
    for name, (_, vectors) in model.BLOCK_FILES.items():
        written = re.search(rf"^\s*wrdata blocks_{name}_t\$&index (.*)$", blocks + curves, re.MULTILINE)
        assert written and written.group(1).split() == list(vectors), name
