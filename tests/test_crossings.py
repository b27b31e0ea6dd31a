"""Crossings report from known signoff sim output."""

import pytest

from lna import crossings
from lna.corners import read_configuration

BENCHES = ("sp", "tran", "stress", "noise")

# Printed by signoff sim for crossings/lna.toml at ff_hot_1v98, rows shortened to these five
OUTPUT = """\
sp ff_hot_1v98: cex_code=6, tank_code=3, cex_code_at_end=0, s11_band_db=-19.034, s11_worst_ghz=2.48, gain_db=21.166
noise ff_hot_1v98: cex_code=6, tank_code=3, cex_code_at_end=0, rgate_ohm=5, nf_db=2.7576, nf_gate_induced_share_pct=0.70815, noise_sim_temp_k=358.15
tran ff_hot_1v98: cex_code=6, tank_code=3, cex_code_at_end=0, gain_db=21.157, power_mw=6.453, supply_mw=6.1932, reference_mw=0.25988, iref_v=1.2811, core_current_ma=1.564, core_current_error_pct=0.2823, headroom_v=0.18745
stress ff_hot_1v98: cex_code=6, tank_code=3, cex_code_at_end=0, overstress_trimmed_v=0.006031, overstress_tank0_v=0.0022814, overstress_v=0.006031
row s11, met on the schematic: -19.0342 dB (at most -10) at ff_hot_1v98
row gain, met on the schematic: 21.1657 dB (at least 10) at ff_hot_1v98
row nf, met on the schematic: 2.75764 dB (at most 4.5) at ff_hot_1v98
row power, met on the schematic: 6.45303 mW (at most 12) at ff_hot_1v98
row overstress, met on the schematic: 0.006031 V (at most 0.05) at ff_hot_1v98
row nf_stretch, met on the schematic: 2.75764 dB (at most 3) at ff_hot_1v98
Not a sign-off. Schematic of lna_core, lna_cex_bank, lna_bias, lna_tank_bank; runs in build/crossings/ff_hot_1v98/spec
"""

ROWS = [
    {"name": "s11", "figure": "sp.s11_band_db", "max": -10, "unit": "dB"},
    {"name": "gain", "figure": "sp.gain_db", "min": 10, "unit": "dB"},
    {"name": "nf", "figure": "noise.nf_db", "max": 4.5, "unit": "dB"},
    {"name": "power", "figure": "tran.power_mw", "max": 12, "unit": "mW", "corners": ["tt"]},
    {"name": "overstress", "figure": "stress.overstress_v", "max": 0.05, "unit": "V"},
    {"name": "nf_stretch", "figure": "noise.nf_db", "max": 3, "unit": "dB", "stretch": True},
]

# The fault line as signoff sim prints it for a deck that ngspice rejects
NOISE_FAULT = ('noise ff_hot_1v98: ngspice: Error: RHS "v(nonexist)" invalid, Error: &lv: no such'
               ' variable. and 1 more; see build/crossings/ff_hot_1v98/spec/noise/ff_hot_1v98/run.log')


def judge(text, exit_code=0):
    run = crossings.parse_output(text, "ff_hot_1v98", BENCHES)
    run.exit_code = exit_code
    return run, {entry.row: entry for entry in crossings.evaluate(run, ROWS)}


def replace_line(text, start, line):
    return "\n".join(line if old.startswith(start) else old for old in text.splitlines())


def test_known_output_gives_the_figures():
    run, entries = judge(OUTPUT)
    print(run.figures)
    assert run.figures["sp"]["s11_band_db"] == pytest.approx(-19.034)
    assert run.figures["noise"]["nf_db"] == pytest.approx(2.7576)
    assert run.figures["tran"]["headroom_v"] == pytest.approx(0.18745)
    assert run.figures["stress"]["overstress_v"] == pytest.approx(0.006031)
    assert run.faults == {}
    assert run.verdicts["gain"][:2] == ("met", True)
    assert run.netlists.startswith("Schematic of lna_core")
    assert [entry.result for entry in entries.values()] == [
        "met", "met", "met", "met (binds at tt only)", "met", "met (stretch)"]
    assert not any(entry.finding or entry.broken for entry in entries.values())


def test_figures_belong_to_their_own_corner():
    run = crossings.parse_output(OUTPUT, "ss_cold_1v62", BENCHES)
    assert run.figures == {}
    assert set(run.faults) == set(BENCHES)


def test_garbled_figure_fails():
    _, entries = judge(OUTPUT.replace("nf_db=2.7576", "nf_db=2.75x76"))
    assert entries["nf"].result == "missed"
    assert entries["nf"].broken
    assert "no number" in entries["nf"].note
    assert entries["nf_stretch"].broken


def test_missing_figure_fails():
    _, entries = judge(OUTPUT.replace(" overstress_v=0.006031", " overstress_peak_v=0.006031"))
    assert entries["overstress"].result == "missed"
    assert entries["overstress"].broken
    assert "printed no overstress_v" in entries["overstress"].note


def test_bench_fault_fails_its_rows():
    run, entries = judge(replace_line(OUTPUT, "noise ", NOISE_FAULT), exit_code=1)
    assert "noise" in run.faults
    assert entries["nf"].result == "failed"
    assert entries["nf"].broken and entries["nf"].finding
    assert entries["s11"].result == "met"


def test_bench_without_a_line_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("stress "))
    _, entries = judge(text)
    assert entries["overstress"].result == "failed"
    assert "no line" in entries["overstress"].note


def test_row_without_a_verdict_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("row gain,"))
    _, entries = judge(text)
    assert entries["gain"].result == "missed"
    assert entries["gain"].broken


def test_missed_row_is_a_finding_not_a_crash():
    text = OUTPUT.replace("row gain, met on", "row gain, missed on")
    _, entries = judge(text, exit_code=1)
    assert entries["gain"].result == "missed"
    assert entries["gain"].finding and not entries["gain"].broken
    assert "signoff sim" not in entries


def test_missed_row_elsewhere_gates_nothing():
    text = OUTPUT.replace("row power, met on", "row power, missed on")
    text = text.replace("row nf_stretch, met on", "row nf_stretch, missed on")
    _, entries = judge(text, exit_code=1)
    assert entries["power"].result == "missed (binds at tt only)"
    assert entries["nf_stretch"].result == "missed (stretch)"
    assert not entries["power"].finding and not entries["nf_stretch"].finding
    assert "signoff sim" not in entries


def test_failed_exit_with_nothing_missed_is_a_crash():
    _, entries = judge(OUTPUT, exit_code=1)
    assert entries["signoff sim"].broken
    _, entries = judge("SIGNOFF ERROR: crossings/lna.toml: no such file\n", exit_code=2)
    assert entries["signoff sim"].broken
    assert all(entry.broken for entry in entries.values())


def test_rst_lists_a_missed_row_as_missed(tmp_path):
    run, entries = judge(OUTPUT.replace("row gain, met on", "row gain, missed on"), exit_code=1)
    corners = [{"name": "ff_hot_1v98", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low",
                "cap": "low", "params": {"iref_scale": 1.05}}]
    made = {"date": "date", "commit": "abc1234", "command": "python3 -m lna.crossings",
            "per_corner": "signoff sim crossings/lna.toml sp --corner CORNER"}
    path = tmp_path / "crossings.rst"
    crossings.write_rst(path, corners, list(entries.values()), {}, [run], made)
    text = path.read_text()
    print(text)
    table = [line.split() for line in text.splitlines() if line.startswith("ff_hot_1v98 ")]
    gain = [cells for cells in table if cells[1] == "gain"]
    assert gain and gain[0][-1] == "missed"
    assert gain[0][3] == "21.166"
    assert "- gain at ff_hot_1v98: missed, 21.166 dB against at least 10 dB." in text
    assert [cells[-1] for cells in table if cells[1] == "s11"] == ["met"]


def test_rst_shows_a_failed_bench(tmp_path):
    run, entries = judge(replace_line(OUTPUT, "noise ", NOISE_FAULT), exit_code=1)
    made = {"date": "date", "commit": "abc1234", "command": "c", "per_corner": "p"}
    path = tmp_path / "crossings.rst"
    crossings.write_rst(path, [], list(entries.values()), {}, [run], made)
    nf = [line.split() for line in path.read_text().splitlines() if line.startswith("ff_hot_1v98  nf ")]
    assert nf[0][3] == "none" and nf[0][-1] == "failed"


def test_included_rows_add_up(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "sp.gain_db"\nmin = 10\n'
                                          '[[spec]]\nname = "mu"\nfigure = "stab.mu_dm_min"\nmin = 1\n')
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "headroom"\n'
                                        'figure = "tran.headroom_v"\nmin = 0.15\n'
                                        '[[spec]]\nname = "nf_mismatch"\nfigure = "noise.nf_db"\n'
                                        'max = 4.5\nsamples = 8\n')
    (tmp_path / "crossings.toml").write_text('include = "main.toml"\n[[corner]]\nname = "ss_cold"\n'
                                             'process = "ss"\nvdd = 1.62\ntemp = -40\n')
    configuration = read_configuration("crossings.toml")
    assert [row["name"] for row in crossings.rows_for(configuration, BENCHES)] == ["gain", "headroom"]
    assert [corner["name"] for corner in crossings.own_corners("crossings.toml")] == ["ss_cold"]
    with pytest.raises(ValueError, match="no corner"):
        crossings.own_corners("main.toml")


def test_configuration_that_includes_itself_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "loop.toml").write_text('include = "loop.toml"\n')
    with pytest.raises(ValueError, match="includes itself"):
        read_configuration("loop.toml")


def test_unjudged_range_is_shown_as_printed():
    # signoff sim prints a figure that differs between a bench's runs as its range
    text = OUTPUT + "startup ff_hot_1v98: vcas_end=1.4755..1.4756, startup_vcas_op_v=1.4755\n"
    run = crossings.parse_output(text, "ff_hot_1v98", BENCHES + ("startup",))
    table = crossings.unjudged_figures([run], ROWS)
    assert crossings.format_value(table["startup.vcas_end"]["ff_hot_1v98"]) == "1.4755..1.4756"
    assert crossings.format_value(table["startup.startup_vcas_op_v"]["ff_hot_1v98"]) == "1.4755"
    assert crossings.format_value(None) == "none"
