"""Measurement tests."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import measure

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def run_ngspice(deck, folder):
    """Run one case deck in folder; a missing ngspice or a failed run fails the test."""
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)], cwd=folder,
        capture_output=True, text=True, timeout=120, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout
    return folder


def s_from_z(z, reference=50.0):
    identity = np.eye(z.shape[-1])
    return (z - reference * identity) @ np.linalg.inv(z + reference * identity)


# S11

def test_s11_of_200_ohm_on_100_ohm_port():
    assert measure.s11_db(200.0, 100.0) == pytest.approx(-9.542, abs=1e-3)
    assert measure.reflection(200.0, 100.0) == pytest.approx(1 / 3)
    assert measure.reflection(50.0, 100.0) == pytest.approx(-1 / 3)


def test_s11_through_ngspice(tmp_path):
    run_ngspice("measure_s11.spice", tmp_path)
    vectors = measure.read_wrdata(tmp_path / "measure_s11.txt", ["frequency", "S_1_1", "Z_1_1"])
    assert vectors["frequency"] == pytest.approx(np.linspace(2.40e9, 2.48e9, 5))
    assert np.iscomplexobj(vectors["S_1_1"])
    assert measure.magnitude_db(vectors["S_1_1"]) == pytest.approx(np.full(5, -9.542), abs=1e-3)
    assert measure.s11_db(vectors["Z_1_1"], 100.0) == pytest.approx(np.full(5, -9.542), abs=1e-3)


# Noise figure

def pad_noise(temperature_pad, temperature_source):
    """Output noise densities of a matched 3 dB pi pad, by nodal analysis."""
    k = 10 ** (3 / 20)
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (k * k - 1) / (2 * k)
    conductance = np.array([
        [1 / 50 + 1 / shunt + 1 / series, -1 / series],
        [-1 / series, 1 / series + 1 / shunt + 1 / 50],
    ])
    impedance = np.linalg.inv(conductance)

    # Add each resistor's noise current at the output node
    def density(resistance, temperature, node_a, node_b):
        transfer = impedance[1, node_a] - (impedance[1, node_b] if node_b is not None else 0)
        return 4 * BOLTZMANN * temperature / resistance * transfer ** 2

    source = density(50.0, temperature_source, 0, None)
    pad = (density(shunt, temperature_pad, 0, None) + density(shunt, temperature_pad, 1, None)
           + density(series, temperature_pad, 0, 1))
    return source + pad, source


def test_noise_figure_of_3_db_pad_at_290_k():
    total, source = pad_noise(290.0, 290.0)
    assert measure.noise_figure_db(total, source, 290.0) == pytest.approx(3.000, abs=1e-3)


def test_noise_figure_refers_hot_source_to_290_k():
    total, source = pad_noise(290.0, 358.15)
    assert measure.noise_figure_db(total, source, 358.15) == pytest.approx(3.000, abs=1e-3)

    # Check that leaving the source at its own temperature is caught
    assert measure.noise_figure_db(total, source, 290.0) < 2.8


def test_noise_figure_through_ngspice(tmp_path):
    run_ngspice("measure_noise.spice", tmp_path)
    vectors = measure.read_wrdata(
        tmp_path / "measure_noise.txt", ["onoise_spectrum", "onoise_rsource"])
    figure = measure.noise_figure_db(
        vectors["onoise_spectrum"], vectors["onoise_rsource"], 273.15 + 85)
    assert figure == pytest.approx(np.full(5, 3.000), abs=1e-3)
    assert np.all(measure.noise_figure_db(
        vectors["onoise_spectrum"], vectors["onoise_rsource"], 290.0) < 2.8)


def test_noise_figure_rejects_impossible_input():
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(1.0, 2.0, 290.0)
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(1.0, 0.0, 290.0)
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(np.nan, 1.0, 290.0)


# Stability

def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_mu_of_unilateral_two_port():
    s = two_port(0, 0, 3, 0.9)
    assert measure.mu(s) == pytest.approx(1.1111, abs=1e-4)
    assert measure.feedback_ratio(s) == 0


def test_mu_of_bilateral_two_port():
    # Hand value: D = -0.05 + 0.2j, S22 - D S11* = 0.435 - 0.08j
    s = two_port(0.3 + 0.4j, 0.1, 2.0, 0.5)
    assert measure.mu(s) == pytest.approx(0.75 / (np.hypot(0.435, 0.08) + 0.2), rel=1e-9)
    assert measure.mu(s) == pytest.approx(1.1677, abs=1e-4)
    assert measure.feedback_ratio(s) == pytest.approx(0.2 / (0.75 - np.hypot(0.435, 0.08)), rel=1e-9)

    # Catch twice the gain
    assert measure.mu(two_port(0.3 + 0.4j, 0.1, 4.0, 0.5)) == pytest.approx(0.8150, abs=1e-4)
    assert measure.feedback_ratio(two_port(0.3 + 0.4j, 0.1, 4.0, 0.5)) > 1.0


def geometric_mu(s):
    """Distance from the origin to the nearest unstable load, by brute force."""
    source = np.exp(1j * np.linspace(0, 2 * np.pi, 100001))
    output = s[1, 1] + s[0, 1] * s[1, 0] * source / (1 - s[0, 0] * source)
    return np.min(1 / np.abs(output))


def test_mu_matches_geometric_definition():
    # A plus sign in D reads 1.4286 here, and S11 left unconjugated 0.9418
    generator = np.random.default_rng(5)
    cases = [two_port(0.3 + 0.4j, 0.1, 2.0, 0.5)]
    for _ in range(6):
        values = generator.uniform(0.05, 0.6, 4) * np.exp(2j * np.pi * generator.uniform(size=4))
        cases.append(two_port(values[0], values[1], 4 * values[2], values[3]))
    for s in cases:
        assert measure.mu(s) == pytest.approx(geometric_mu(s), rel=1e-6)


def test_feedback_ratio_agrees_with_mu():
    generator = np.random.default_rng(7)
    s = 0.8 * (generator.standard_normal((2000, 2, 2)) + 1j * generator.standard_normal((2000, 2, 2))) / 2
    stable = measure.mu(s) > 1
    ratio = measure.feedback_ratio(s)
    assert 0 < stable.sum() < stable.size
    assert np.array_equal(stable, ratio < 1)


# Mixed mode

def thru(transmission, pairs):
    s = np.zeros((1, 4, 4), dtype=complex)
    for a, b in pairs:
        s[0, a, b] = s[0, b, a] = transmission
    return s


def test_mixed_mode_of_straight_lines():
    transmission = np.exp(-0.7j)
    sdd, scc = measure.mixed_mode(thru(transmission, [(0, 2), (1, 3)]))
    expected = np.array([[0, transmission], [transmission, 0]])
    assert sdd[0] == pytest.approx(expected)
    assert scc[0] == pytest.approx(expected)


def test_mixed_mode_of_crossed_lines():
    transmission = np.exp(-0.7j)
    sdd, scc = measure.mixed_mode(thru(transmission, [(0, 3), (1, 2)]))
    assert sdd[0, 1, 0] == pytest.approx(-transmission)
    assert scc[0, 1, 0] == pytest.approx(transmission)


def test_mixed_mode_catches_swapped_port_order():
    # Lines inp-outp and inn-outn, listed as if ports were inp, outp, inn, outn
    transmission = np.exp(-0.7j)
    sdd, _ = measure.mixed_mode(thru(transmission, [(0, 1), (2, 3)]))
    assert abs(sdd[0, 1, 0]) < 1e-12
    assert abs(sdd[0, 0, 0] + transmission) < 1e-12


def test_mixed_mode_reference_impedances():
    # T of 50 ohm arms and 25 ohm to ground on the input pair: Zd = 100, Zc = 50
    z = np.array([[75.0, 25.0], [25.0, 75.0]])
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, :2, :2] = s_from_z(z)
    sdd, scc = measure.mixed_mode(s)
    assert abs(sdd[0, 0, 0]) < 1e-12
    assert scc[0, 0, 0] == pytest.approx((50 - 25) / (50 + 25))

    # A 200 ohm resistor across the input pair reads -9.54 dB in differential mode
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, :2, :2] = [[2 / 3, 1 / 3], [1 / 3, 2 / 3]]
    sdd, scc = measure.mixed_mode(s)
    assert measure.magnitude_db(sdd[0, 0, 0]) == pytest.approx(-9.542, abs=1e-3)
    assert scc[0, 0, 0] == pytest.approx(1.0)


def test_mixed_mode_matches_explicit_transform():
    generator = np.random.default_rng(3)
    s = generator.standard_normal((5, 4, 4)) + 1j * generator.standard_normal((5, 4, 4))
    transform = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    mixed = transform @ s @ transform.T
    sdd, scc = measure.mixed_mode(s)
    assert sdd == pytest.approx(mixed[:, :2, :2])
    assert scc == pytest.approx(mixed[:, 2:, 2:])


def test_mixed_mode_rejects_wrong_shape():
    with pytest.raises(measure.MeasurementError):
        measure.mixed_mode(np.zeros((3, 2, 2)))


# Worst case

@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_in_both_orders(order):
    values = np.array([1.4, 0.9, 1.2, 2.5])[::order]
    positions = np.array([1.0, 2.0, 3.0, 4.0])[::order]
    assert measure.worst(values, positions, "min") == (0.9, 2.0)
    assert measure.worst(values, positions, "max") == (2.5, 4.0)


def test_worst_keeps_infinite_feedback():
    ratio = measure.feedback_ratio(np.array([two_port(0, 0, 3, 0.9), two_port(0, 0, 3, 1.2)]))
    assert np.isinf(ratio[1])
    assert measure.worst(ratio, [1.0, 2.0], "max") == (np.inf, 2.0)


def test_worst_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.worst([], [], "min")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, np.nan], [1.0, 2.0], "min")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, 2.0], [1.0], "max")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, 2.0], [1.0, 2.0], "least")


# Compression

def test_compression_point_of_piecewise_curve():
    power = np.arange(-40.0, -19.0)
    gain = np.where(power <= -30, 20.0, 20.0 - 0.4 * (power + 30))
    assert measure.compression_point(power, gain) == pytest.approx(-27.5, abs=1e-9)
    assert measure.compression_point(power[::-1], gain[::-1]) == pytest.approx(-27.5, abs=1e-9)

    # Give the same sweep as output amplitude
    amplitude = 10 ** ((power + gain) / 20) * 0.01
    assert measure.compression_point(power, amplitude=amplitude) == pytest.approx(-27.5, abs=1e-9)


def test_compression_point_of_smooth_curve():
    knee = -20.0
    power = np.arange(-60.0, -5.0, 0.25)
    gain = 18.0 - 10 * np.log10(1 + 10 ** ((power - knee) / 10))
    start = 10 * np.log10(1 + 10 ** ((power[0] - knee) / 10))
    expected = knee + 10 * np.log10(10 ** ((1 + start) / 10) - 1)
    assert expected == pytest.approx(-25.87, abs=0.01)
    assert measure.compression_point(power, gain) == pytest.approx(expected, abs=2e-3)


def test_compression_point_fails_without_compression():
    power = np.arange(-40.0, -20.0)
    with pytest.raises(measure.MeasurementError):
        measure.compression_point(power, 20.0 - 0.04 * (power + 40))
    with pytest.raises(measure.MeasurementError):
        measure.compression_point([-30.0, -20.0], [20.0, 10.0])
    with pytest.raises(measure.MeasurementError):
        measure.compression_point([-30.0, -30.0, -20.0], [20.0, 20.0, 10.0])


# Tone amplitude

def uneven_sine(amplitude):
    frequency = 2.44e9
    generator = np.random.default_rng(11)
    steps = generator.uniform(0.2, 1.8, 12000) / (frequency * 150)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    signal = (0.9 + amplitude * np.sin(2 * np.pi * frequency * time + 0.4)
              + 0.3 * amplitude * np.cos(4 * np.pi * frequency * time))
    return time, signal, frequency


def test_tone_amplitude_on_uneven_steps():
    time, signal, frequency = uneven_sine(0.035)
    assert measure.tone_amplitude(time, signal, frequency) == pytest.approx(0.035, rel=1e-3)
    assert measure.tone_amplitude(time, signal, frequency, periods=20) == pytest.approx(0.035, rel=1e-3)


def test_tone_amplitude_scales_with_signal():
    time, signal, frequency = uneven_sine(0.035)
    _, double, _ = uneven_sine(0.070)
    ratio = measure.tone_amplitude(time, double, frequency) / measure.tone_amplitude(time, signal, frequency)
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_tone_amplitude_rejects_short_record():
    time = np.linspace(0, 0.5 / 2.44e9, 50)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 2.44e9 * time), 2.44e9)


# wrdata readers

def write(folder, text):
    path = folder / "table.txt"
    path.write_text(text)
    return path


def test_read_wrdata_real_and_complex(tmp_path):
    path = write(tmp_path, " frequency  v(out)  S_1_1  S_1_1\n 1e9  2.0  0.5  -0.25\n 2e9  3.0  0.1  0.2\n")
    vectors = measure.read_wrdata(path)
    assert list(vectors) == ["frequency", "v(out)", "S_1_1"]
    assert vectors["v(out)"] == pytest.approx([2.0, 3.0])
    assert vectors["S_1_1"] == pytest.approx([0.5 - 0.25j, 0.1 + 0.2j])
    assert list(measure.read_wrdata(path, ["s_1_1"])) == ["s_1_1"]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " frequency  S_1_1  S_1_1\n",
    " frequency  S_1_1  S_1_1\n 1e9  0.5  x\n",
    " frequency  S_1_1  S_1_1\n 1e9  0.5\n",
    " frequency  S_1_1  S_1_1\n 1e9  nan  0.1\n",
    " 1e9  0.5  0.1\n",
    " frequency  S_1_1  S_1_1  frequency  S_2_1  S_2_1\n 1e9 0.5 0.1 1e9 0.2 0.3\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_column(tmp_path):
    path = write(tmp_path, " frequency  S_1_1  S_1_1\n 1e9  0.5  0.1\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["S_2_1"])


def test_read_sparameters(tmp_path):
    header = " frequency" + "".join(f"  S_{i}_{j}  S_{i}_{j}" for i in (1, 2) for j in (1, 2))
    row = " 1e9  0.1 0.0  0.2 0.0  0.3 0.0  0.4 -0.1"
    frequency, s = measure.read_sparameters(write(tmp_path, header + "\n" + row + "\n"), 2)
    assert frequency == pytest.approx([1e9])
    assert s[0] == pytest.approx(np.array([[0.1, 0.2], [0.3, 0.4 - 0.1j]]))

    # Refuse S-parameters written as real
    real = " frequency  S_1_1  S_1_2  S_2_1  S_2_2\n 1e9  0.1  0.2  0.3  0.4\n"
    with pytest.raises(measure.MeasurementError):
        measure.read_sparameters(write(tmp_path, real), 2)
