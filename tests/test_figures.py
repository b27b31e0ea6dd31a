"""Bench figures from synthetic run folders with known answers."""

import numpy as np
import pytest

from lna import figures, measure, p1db


def write_table(path, columns):
    names = []
    rows = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            rows += [values.real, values.imag]
        else:
            names.append(name)
            rows.append(values)
    table = np.column_stack(rows)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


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


def tran_folder(tmp_path, gain, supply_w):
    time = np.sort(np.concatenate([np.linspace(0, 25e-9, 9000),
                                   np.random.default_rng(7).uniform(0, 25e-9, 3000)]))
    tone = 1e-3 * np.sin(2 * np.pi * 2.44e9 * time)
    write_table(tmp_path / "tran_wave.txt", {
        "time": time, "vin_p": tone / 2, "vin_n": -tone / 2, "vout_p": 1.7 + gain * tone / 2,
        "vout_n": 1.7 - gain * tone / 2, "supply_w": np.full(time.size, supply_w),
        "reference_w": np.full(time.size, 2e-4)})
    return tmp_path


def test_tran_gain_and_power(tmp_path):
    results = figures.tran(tran_folder(tmp_path, 10.0, 5e-3))
    print(results)
    assert results["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert results["power_mw"] == pytest.approx(5.2, rel=1e-6)


def test_tran_catches_factor_of_two(tmp_path):
    results = figures.tran(tran_folder(tmp_path, 20.0, 10e-3))
    assert results["gain_db"] == pytest.approx(26.02, abs=0.01)
    assert results["power_mw"] == pytest.approx(10.2, rel=1e-6)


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
    amplitude = p1db.drive_amplitude(-22)
    print(f"{amplitude * 1e3:.3f} mV")
    assert amplitude == pytest.approx(35.52e-3, rel=1e-3)
    assert p1db.drive_amplitude(-16) == pytest.approx(2 * amplitude, rel=3e-3)


def test_post_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["sp"]) == 1
    assert figures.main(["nosuchbench"]) == 2
