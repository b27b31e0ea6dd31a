"""Bench figures from synthetic run folders with known answers."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import figures, measure
from wrdata_table import write_table

ROOT = Path(__file__).resolve().parent.parent


def sp_folder(tmp_path, load_ohm, gain):
    frequency = np.linspace(2.40e9, 2.48e9, 81)
    vin = np.full(frequency.size, 0.5 + 0j)
    iin = vin / load_ohm
    write_table(tmp_path / "sp_band.txt", {
        "frequency": frequency, "vin_p": vin / 2, "vin_n": -vin / 2,
        "iin_p": iin, "iin_n": -iin, "vout_p": gain * vin / 2, "vout_n": -gain * vin / 2})
    return tmp_path


def test_sp_figures_of_200_ohm_load(tmp_path):
    results = figures.sp(sp_folder(tmp_path, 200.0, 10.0))
    print(results)
    assert results["s11_band_db"] == pytest.approx(-9.542, abs=1e-3)
    assert results["gain_db"] == pytest.approx(20.0, abs=1e-9)


def test_sp_figures_catch_factor_of_two(tmp_path):
    results = figures.sp(sp_folder(tmp_path, 400.0, 20.0))
    assert results["s11_band_db"] == pytest.approx(-4.437, abs=1e-3)
    assert results["gain_db"] == pytest.approx(26.02, abs=1e-2)


def test_sp_worst_point_in_the_band(tmp_path):
    frequency = np.linspace(2.40e9, 2.48e9, 81)
    load = np.where(frequency < 2.41e9, 200.0, 110.0).astype(complex)
    vin = np.full(frequency.size, 0.5 + 0j)
    write_table(tmp_path / "sp_band.txt", {
        "frequency": frequency, "vin_p": vin / 2, "vin_n": -vin / 2, "iin_p": vin / load,
        "iin_n": -vin / load, "vout_p": vin, "vout_n": -vin})
    results = figures.sp(tmp_path)
    assert results["s11_band_db"] == pytest.approx(-9.542, abs=1e-3)
    assert results["s11_worst_ghz"] < 2.41


def test_sp_needs_the_centre_frequency(tmp_path):
    frequency = np.linspace(2.40e9, 2.48e9, 10)
    ones = np.ones(frequency.size, dtype=complex)
    write_table(tmp_path / "sp_band.txt", {
        "frequency": frequency, "vin_p": ones, "vin_n": -ones, "iin_p": ones / 100,
        "iin_n": -ones / 100, "vout_p": ones, "vout_n": -ones})
    with pytest.raises(measure.MeasurementError, match="2.44"):
        figures.sp(tmp_path)


def noise_folder(tmp_path, temp_c):
    # Noiseless amplifier: the output noise is twice the source's own share
    source = 1e-9
    write_table(tmp_path / "noise_spot.txt", {
        "frequency": [2.44e9], "total": [np.sqrt(2) * source], "source_p": [source],
        "source_n": [0.0], "ig_p": [0.0], "ig_n": [0.0], "temp_c": [temp_c]})
    return tmp_path


def test_noise_figure_of_noiseless_amplifier(tmp_path):
    results = figures.noise(noise_folder(tmp_path, 16.85))
    print(results)
    assert results["nf_db"] == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_refers_hot_source(tmp_path):
    results = figures.noise(noise_folder(tmp_path, 84.85))
    assert results["nf_db"] == pytest.approx(10 * np.log10(1 + 358 / 290), abs=1e-3)


def tran_folder(tmp_path, gain, supply_w, core_a=(1.5e-3, 1.5e-3), dip_v=0.0, pin_rise_v=0.0,
                source_dip_v=0.0):
    time = np.sort(np.concatenate([np.linspace(0, 25e-9, 9000),
                                   np.random.default_rng(7).uniform(0, 25e-9, 3000)]))
    tone = 1e-3 * np.sin(2 * np.pi * 2.44e9 * time)

    # M1's margin dips by dip_v at 20 ns, inside the window
    margin = 0.3 - dip_v * np.exp(-((time - 20e-9) / 0.2e-9) ** 2)
    full = np.full(time.size, 1.0)

    # The reference pin rises by pin_rise_v and the vcas source's margin dips by source_dip_v
    # at 2 ns, before the window
    early = np.exp(-((time - 2e-9) / 0.2e-9) ** 2)
    pin = 1.0 + pin_rise_v * early
    write_table(tmp_path / "tran_wave.txt", {
        "time": time, "vin_p": tone / 2, "vin_n": -tone / 2, "vout_p": 1.7 + gain * tone / 2,
        "vout_n": 1.7 - gain * tone / 2, "supply_w": full * supply_w,
        "reference_w": full * 2e-4, "iref_pin_a": full * 125e-6, "iref_pin_v": pin,
        "vdd_pin_v": full * 1.62,
        "core_p_a": full * core_a[0], "core_n_a": full * core_a[1],
        "margin_m1p": margin, "margin_m1n": full * 0.31, "margin_m3p": full * 0.9,
        "margin_m3n": full * 0.95, "margin_vcas_source": 0.08 - source_dip_v * early})
    return tmp_path


def test_tran_gain_and_power(tmp_path):
    results = figures.tran(tran_folder(tmp_path, 10.0, 5e-3))
    print(results)
    assert results["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert results["power_mw"] == pytest.approx(5.2, rel=1e-6)
    assert results["iref_v"] == pytest.approx(1.0, rel=1e-6)


def test_tran_catches_factor_of_two(tmp_path):
    results = figures.tran(tran_folder(tmp_path, 20.0, 10e-3))
    assert results["gain_db"] == pytest.approx(26.02, abs=0.01)
    assert results["power_mw"] == pytest.approx(10.2, rel=1e-6)


def test_tran_core_current_against_the_pin(tmp_path):
    # 12 x 125 uA is 1.5 mA; the n side runs 4% high
    results = figures.tran(tran_folder(tmp_path, 10.0, 5e-3, core_a=(1.5e-3, 1.56e-3)))
    print(results)
    assert results["core_current_error_p_pct"] == pytest.approx(0.0, abs=1e-6)
    assert results["core_current_error_n_pct"] == pytest.approx(4.0, rel=1e-6)
    assert results["core_current_error_pct"] == pytest.approx(4.0, rel=1e-6)
    assert results["core_current_signed_error_pct"] == pytest.approx(4.0, rel=1e-6)


def test_tran_signed_core_current_error_keeps_its_sign(tmp_path):
    # The p side runs 3% low and the n side 1% high, then the other way round
    (tmp_path / "low").mkdir()
    (tmp_path / "high").mkdir()
    low = figures.tran(tran_folder(tmp_path / "low", 10.0, 5e-3, core_a=(1.455e-3, 1.515e-3)))
    high = figures.tran(tran_folder(tmp_path / "high", 10.0, 5e-3, core_a=(1.515e-3, 1.455e-3)))
    print(low, high)
    assert low["core_current_signed_error_pct"] == pytest.approx(-3.0, rel=1e-6)
    assert high["core_current_signed_error_pct"] == pytest.approx(-3.0, rel=1e-6)
    assert low["core_current_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_tran_headroom_is_the_least_margin(tmp_path):
    results = figures.tran(tran_folder(tmp_path, 10.0, 5e-3, dip_v=0.2))
    print(results)
    assert results["headroom_m1_v"] == pytest.approx(0.1, abs=2e-3)
    assert results["headroom_m3_v"] == pytest.approx(0.9, rel=1e-6)
    assert results["headroom_v"] == results["headroom_m1_v"]


def test_tran_reference_compliance_over_the_whole_run(tmp_path):
    results = figures.tran(tran_folder(tmp_path, 10.0, 5e-3, pin_rise_v=0.3))
    print(results)
    assert results["iref_compliance_v"] == pytest.approx(0.32, abs=2e-3)
    assert results["iref_v"] == pytest.approx(1.0, rel=1e-6)


def test_tran_vcas_source_margin_is_its_least(tmp_path):
    (tmp_path / "steady").mkdir()
    (tmp_path / "dipped").mkdir()
    steady = figures.tran(tran_folder(tmp_path / "steady", 10.0, 5e-3))
    dipped = figures.tran(tran_folder(tmp_path / "dipped", 10.0, 5e-3, source_dip_v=0.03))
    print(steady, dipped)
    assert steady["vcas_source_margin_v"] == pytest.approx(0.08, abs=1e-6)
    assert dipped["vcas_source_margin_v"] == pytest.approx(0.05, abs=2e-4)
    assert dipped["headroom_v"] == steady["headroom_v"]


def test_tran_without_reference_current_fails(tmp_path):
    folder = tran_folder(tmp_path, 10.0, 5e-3)
    path = folder / "tran_wave.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("iref_pin_a")
    rows = [lines[0]] + [" ".join("0" if index == column else word
                                  for index, word in enumerate(line.split()))
                         for line in lines[1:]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasurementError, match="reference pin"):
        figures.tran(folder)


def test_replica_ratio_matches_the_cells():
    # Sum the widths of the core's p-side input devices and of the replica's input device
    def widths(cell, pattern):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        return sum(float(width) for width in re.findall(pattern, text, re.MULTILINE))

    core = widths("lna_core", r"^XM1[A-D] .*\bW=([0-9.]+)")
    replica = widths("lna_bias", r"^XMrin[A-Z]? .*\bW=([0-9.]+)")
    print(f"core {core} um, replica {replica} um")
    assert replica > 0
    assert core / replica == pytest.approx(figures.REPLICA_RATIO, rel=1e-9)


def test_missing_run_files_fail(tmp_path):
    for bench in (figures.sp, figures.noise, figures.stab, figures.tran):
        with pytest.raises(FileNotFoundError):
            bench(tmp_path)


def test_garbled_run_file_fails(tmp_path):
    (tmp_path / "noise_spot.txt").write_text("frequency total\n2.44e9 abc\n")
    with pytest.raises(measure.MeasurementError):
        figures.noise(tmp_path)


def test_drive_for_minus_22_dbm():
    # -22 dBm available from 100 ohm is 35.5 mV peak per side, open circuit
    amplitude = figures.drive_amplitude(-22)
    print(f"{amplitude * 1e3:.3f} mV")
    assert amplitude == pytest.approx(35.52e-3, rel=1e-3)
    assert figures.drive_amplitude(-16) == pytest.approx(2 * amplitude, rel=3e-3)


def compressing_gain_db(dbm):
    # Flat at 15 dB up to -20 dBm, then 0.2 dB per dB, so 1 dB down at -15 dBm
    return 15.0 - 0.2 * max(0.0, dbm + 20.0)


def p1db_folder(tmp_path, levels, gain_db=compressing_gain_db, source_scale=1.0):
    """Level files and the deck that names them, as signoff leaves the run folder."""
    (tmp_path / "run.sp").write_text("* p1db\n.control\nforeach level "
                                     + " ".join(f"{dbm:g}" for dbm in levels)
                                     + "\n  tran 2p 15n 0 2p\nend\n.endc\n.end\n")
    time = np.arange(0, 15e-9 + 1e-15, 2e-12)
    phase = 2 * np.pi * 2.44e9 * time
    for dbm in levels:
        source = 2 * figures.drive_amplitude(dbm)
        output = source * 10 ** (gain_db(dbm) / 20)
        write_table(tmp_path / f"p1db_{dbm}dbm.txt", {
            "time": time, "vsrc": source_scale * source * np.sin(phase),
            "vout_p": 1.5 + output / 2 * np.sin(phase - 1.0),
            "vout_n": 1.5 - output / 2 * np.sin(phase - 1.0)})
    return tmp_path


def test_p1db_of_known_compression(tmp_path):
    results = figures.p1db(p1db_folder(tmp_path, [-40, -30, -22, -20, -17, -14, -11]))
    print(results)
    assert results["ip1db_dbm"] == pytest.approx(-15.0, abs=0.01)
    assert results["p1db_small_signal_gain_db"] == pytest.approx(15.0, abs=0.01)

    # -22 dBm is 71.0 mV differential at the source, 15 dB up and halved per side
    # The window holds no whole number of periods, so its mean sits off the tone's centre.
    side = 2 * figures.drive_amplitude(-22) * 10 ** (15 / 20) / 2
    assert results["vout_side_peak_m22dbm_v"] == pytest.approx(side, rel=0.02)


def test_p1db_takes_the_levels_from_the_files(tmp_path):
    def gain_db(dbm):
        return 21.0 - 0.5 * max(0.0, dbm + 12.0)

    results = figures.p1db(p1db_folder(tmp_path, [-36, -22, -14, -12, -10, -8], gain_db))
    assert results["ip1db_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert results["p1db_small_signal_gain_db"] == pytest.approx(21.0, abs=0.01)


def test_p1db_without_files_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="p1db"):
        figures.p1db(tmp_path)


def test_p1db_with_garbled_file_fails(tmp_path):
    folder = p1db_folder(tmp_path, [-40, -30, -22, -20, -17, -14, -11])
    path = folder / "p1db_-20dbm.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="non-numeric"):
        figures.p1db(folder)


def test_p1db_with_unnamed_level_fails(tmp_path):
    folder = p1db_folder(tmp_path, [-40, -30, -22, -20, -17, -14, -11])
    (folder / "p1db_highdbm.txt").write_text("time vsrc vout_p vout_n\n0 0 0 0\n")
    with pytest.raises(measure.MeasurementError, match="names no input level"):
        figures.p1db(folder)


def test_p1db_needs_minus_22_dbm(tmp_path):
    with pytest.raises(measure.MeasurementError, match="-22 dBm"):
        figures.p1db(p1db_folder(tmp_path, [-40, -30, -20, -17, -14, -11]))


def test_p1db_catches_a_source_off_its_level(tmp_path):
    folder = p1db_folder(tmp_path, [-40, -30, -22, -20, -17, -14, -11], source_scale=2.0)
    with pytest.raises(measure.MeasurementError, match="source tone"):
        figures.p1db(folder)


def test_p1db_post_fails_on_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["p1db"]) == 1


def test_post_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["sp"]) == 1
    assert figures.main(["nosuchbench"]) == 2


# Bad inputs of sp and p1db

def test_sp_received_level_against_the_open_circuit_drive(tmp_path):
    folder = sp_folder(tmp_path, 200.0, 10.0)
    table = measure.read_wrdata(folder / "sp_band.txt")
    ones = np.ones(table["frequency"].size, dtype=complex)
    write_table(folder / "sp_band.txt", table | {"vopen_p": 0.5 * ones, "vopen_n": -0.5 * ones})

    # The port holds 0.5 V of the 1 V open-circuit drive, so the level is the gain less 6 dB
    results = figures.BENCHES["sp"](folder)
    print(results)
    assert results["gain_db"] == pytest.approx(20.0, abs=1e-9)
    assert results["received_db"] == pytest.approx(20.0 - 20 * np.log10(2), abs=1e-6)
    assert "received_db" not in figures.sp(folder)


def test_sp_bench_without_the_drive_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="vopen_p"):
        figures.BENCHES["sp"](sp_folder(tmp_path, 200.0, 10.0))


@pytest.mark.parametrize("start, stop", [(2.44e9, 2.48e9), (2.40e9, 2.47e9)])
def test_sp_table_short_of_the_band_fails(tmp_path, start, stop):
    frequency = np.linspace(start, stop, 41)
    ones = np.ones(frequency.size, dtype=complex)
    write_table(tmp_path / "sp_band.txt", {
        "frequency": frequency, "vin_p": ones, "vin_n": -ones, "iin_p": ones / 100,
        "iin_n": -ones / 100, "vout_p": ones, "vout_n": -ones})
    with pytest.raises(measure.MeasurementError, match="not the band's 2.40 to 2.48 GHz"):
        figures.sp(tmp_path)


DECK_LEVELS = [-40, -34, -30, -28, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6]


def test_p1db_levels_of_the_deck():
    deck = (ROOT / "benches/p1db.spice").read_text()
    sweep = re.search(r"^foreach level (.*)$", deck, re.MULTILINE)
    assert [int(level) for level in sweep.group(1).split()] == DECK_LEVELS
    assert figures.spice_number("15n") == pytest.approx(15e-9)
    assert figures.spice_number("2.5meg") == pytest.approx(2.5e6)


def test_p1db_with_a_level_missing_fails(tmp_path):
    folder = p1db_folder(tmp_path, DECK_LEVELS)
    (folder / "p1db_-26dbm.txt").unlink()
    with pytest.raises(measure.MeasurementError, match="lacks -26 dBm"):
        figures.p1db(folder)


def test_p1db_without_the_deck_fails(tmp_path):
    folder = p1db_folder(tmp_path, DECK_LEVELS)
    (folder / "run.sp").unlink()
    with pytest.raises(FileNotFoundError, match="run.sp"):
        figures.p1db(folder)


def test_p1db_file_cut_at_a_line_fails(tmp_path):
    folder = p1db_folder(tmp_path, DECK_LEVELS)
    path = folder / "p1db_-6dbm.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:6000]) + "\n")
    with pytest.raises(measure.MeasurementError, match="before the transient's 15 ns"):
        figures.p1db(folder)


def test_p1db_file_cut_inside_a_number_fails(tmp_path):
    folder = p1db_folder(tmp_path, DECK_LEVELS)
    path = folder / "p1db_-6dbm.txt"
    text = path.read_text()
    path.write_text(text[:-8])
    print(repr(path.read_text()[-40:]))
    with pytest.raises(measure.MeasurementError, match="ends inside a line"):
        figures.p1db(folder)


# Noise terms that are not finite

def write_raw(path, vectors):
    """Write one point of a real plot as ngspice writes it with filetype=ascii."""
    names = ["frequency", *vectors]
    values = [2.44e9, *vectors.values()]
    lines = ["Title: * noise", "Date: today", "Command: ngspice-45", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n\n")


NOISE_TERMS = {
    "inoise_spectrum": 1e-9, "onoise_spectrum": 2e-9,
    "onoise_rsrc_p": 1e-9, "onoise_rsrc_p_thermal": 1e-9, "onoise_rsrc_p_1overf": 0.0,
    "onoise.m.xlna.xcex_p.x36.msky130_fd_pr__nfet_01v8": 1e-10,
    "onoise.m.xlna.xcex_p.x36.msky130_fd_pr__nfet_01v8.id": 1e-10,
    "onoise.m.xlna.xcex_p.x36.msky130_fd_pr__nfet_01v8.rg": 0.0,
    "onoise.m.xlna.xcex_n.x36.msky130_fd_pr__nfet_01v8": 1e-10,
    "onoise.m.xlna.xcex_n.x36.msky130_fd_pr__nfet_01v8.id": 1e-10,
}


def test_noise_terms_all_finite(tmp_path, capsys):
    write_raw(tmp_path / "noise_terms.raw", NOISE_TERMS)
    results = figures.BENCHES["noise"](noise_folder(tmp_path, 16.85))
    assert results["noise_nonfinite_terms"] == 0
    assert "every noise term is finite" in capsys.readouterr().err


def test_noise_terms_not_finite_are_counted_and_named(tmp_path, capsys):
    terms = NOISE_TERMS | {"onoise.m.xlna.xcex_p.x36.msky130_fd_pr__nfet_01v8.id": np.nan,
                           "onoise.m.xlna.xcex_n.x36.msky130_fd_pr__nfet_01v8.id": np.nan,
                           "onoise_rsrc_p_thermal": np.inf}
    write_raw(tmp_path / "noise_terms.raw", terms)
    results = figures.BENCHES["noise"](noise_folder(tmp_path, -40.0))
    printed = capsys.readouterr().err
    print(printed)
    assert results["noise_nonfinite_terms"] == 3
    assert ("3 noise terms are not finite and left out of the total, of 3 devices:"
            " m.xlna.xcex_n.x36.msky130_fd_pr__nfet_01v8, m.xlna.xcex_p.x36.msky130_fd_pr__nfet_01v8,"
            " rsrc_p") in printed
    assert results["nf_db"] == pytest.approx(figures.noise(tmp_path)["nf_db"])


def test_noise_terms_missing_or_cut_fail(tmp_path):
    folder = noise_folder(tmp_path, 27.0)
    with pytest.raises(FileNotFoundError, match="noise_terms.raw"):
        figures.BENCHES["noise"](folder)
    write_raw(folder / "noise_terms.raw", NOISE_TERMS)
    text = (folder / "noise_terms.raw").read_text()
    (folder / "noise_terms.raw").write_text(text.rstrip("\n")[:-6])
    with pytest.raises(measure.MeasurementError, match="cut short"):
        figures.BENCHES["noise"](folder)
    (folder / "noise_terms.raw").write_text(text.rstrip("\n").rsplit("\n", 1)[0] + "\n")
    with pytest.raises(measure.MeasurementError, match="numbers, not the"):
        figures.BENCHES["noise"](folder)


def test_noise_terms_of_an_ngspice_run(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider noise\nV1 a 0 dc 0 ac 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset num_threads=1\n"
                    "noise v(b) V1 lin 1 2.44g 2.44g 1\nset filetype=ascii\nwrite noise_terms.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    vectors = measure.read_raw_ascii(tmp_path / "noise_terms.raw")
    print(sorted(vectors))
    assert {"onoise_r1", "onoise_r2", "onoise_spectrum"} <= set(vectors)
    assert figures.nonfinite_noise_terms(tmp_path / "noise_terms.raw") == {}


# Stability sweeps and the common-mode source return

def stab_folder(tmp_path, return_impedance):
    """Two matched, isolated four-port sweeps and a source-return table."""
    frequency = np.logspace(8, 10, 401)
    s = np.zeros((frequency.size, 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 3, 1] = 3.0
    for port in range(4):
        s[:, port, port] = 0.5
    board = {"frequency": frequency}
    pins = {"frequency": frequency}
    pin_numbers = (5, 6, 3, 4)
    for row in range(4):
        for column in range(4):
            board[f"S_{row + 1}_{column + 1}"] = s[:, row, column]
            pins[f"S_{pin_numbers[row]}_{pin_numbers[column]}"] = s[:, row, column] * 0.5
    write_table(tmp_path / "stab_sparams.txt", board)
    write_table(tmp_path / "stab_sparams_pins.txt", pins)
    impedance = return_impedance(frequency)
    write_table(tmp_path / "stab_return.txt",
                {"frequency": frequency, "zret_re": impedance.real, "zret_im": impedance.imag})
    return tmp_path


def test_stab_reads_both_sweeps_and_an_inductive_return(tmp_path):
    def series_rl(frequency):
        return 50.0 + 2j * np.pi * frequency * 3.6e-9
    results = figures.stab(stab_folder(tmp_path, series_rl))
    print(results)
    # No reverse transmission: mu is (1 - 0.5^2) / (0.5 - 0.5^3) = 2 at the board and 4 at the
    # pins, where every term is halved, and the feedback ratio is zero
    assert results["fb_cm_max"] == 0 and results["fb_cm_pins_max"] == 0
    assert results["mu_dm_min"] == pytest.approx(2.0) and results["mu_cm_min"] == pytest.approx(2.0)
    assert results["mu_dm_pins_min"] == pytest.approx(4.0) and results["mu_cm_pins_min"] == pytest.approx(4.0)
    expected = np.degrees(np.arctan(2 * np.pi * 1e8 * 3.6e-9 / 50.0))
    assert results["cm_return_phase_min_deg"] == pytest.approx(expected, rel=1e-6)
    assert results["cm_return_phase_min_ghz"] == pytest.approx(0.1)
    assert results["cm_return_ohm_10ghz_im"] == pytest.approx(2 * np.pi * 1e10 * 3.6e-9, rel=1e-6)


def test_stab_finds_a_capacitive_return(tmp_path):
    def with_capacitance(frequency):
        w = 2 * np.pi * frequency
        branch = 50.0 + 1j * w * 1.6e-9
        return 1 / (1 / branch + 1j * w * 500e-15)
    results = figures.stab(stab_folder(tmp_path, with_capacitance))
    print(results)
    assert results["cm_return_phase_min_deg"] < 0
    assert results["cm_return_phase_min_ghz"] > 3


def test_stab_without_the_pin_sweep_fails(tmp_path):
    folder = stab_folder(tmp_path, lambda frequency: 50.0 + 0j * frequency)
    (folder / "stab_sparams_pins.txt").unlink()
    with pytest.raises(FileNotFoundError, match="stab_sparams_pins"):
        figures.stab(folder)
