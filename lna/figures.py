"""Bench figures from what the decks write into their run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from lna import measure

F0 = 2.44e9
DIFFERENTIAL_OHM = 100.0
WINDOW_S = 20e-9
STAB_START_HZ = 0.1e9
STAB_STOP_HZ = 10e9
STAB_POINTS_PER_DECADE = 200

# Allow for the digits that wrdata keeps
TOLERANCE = 1e-6


def progress(text):
    print(f"figures: {text}", file=sys.stderr, flush=True)


def print_figures(results):
    """Print each figure as the sign-off reads it, one 'name = number' a line."""
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def at_frequency(frequency, values, target):
    """The value at one frequency of the sweep, which must hold that point."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise measure.MeasurementError(f"the sweep has no point at {target / 1e9:g} GHz")
    return values[index]


def sp(folder):
    data = measure.read_wrdata(folder / "sp_band.txt")
    frequency = data["frequency"]

    # Differential input impedance and S11 across the band
    vin = data["vin_p"] - data["vin_n"]
    iin = (data["iin_p"] - data["iin_n"]) / 2
    s11 = measure.s11_db(vin / iin, DIFFERENTIAL_OHM)
    s11_worst, s11_ghz = measure.worst(s11, frequency / 1e9, "max")
    progress(f"S11 over {frequency.size} points, worst at {s11_ghz:.4f} GHz")

    # Voltage gain from the matched port into the mixer load
    vout = data["vout_p"] - data["vout_n"]
    gain = measure.magnitude_db(at_frequency(frequency, vout / vin, F0))
    return {"s11_band_db": s11_worst, "s11_worst_ghz": s11_ghz, "gain_db": float(gain)}


def noise(folder):
    data = measure.read_wrdata(folder / "noise_spot.txt")
    temperature = float(data["temp_c"][0]) + 273.15

    # Densities are in V/sqrt(Hz); the figure takes powers
    total = data["total"] ** 2
    source = data["source_p"] ** 2 + data["source_n"] ** 2
    gate_induced = data["ig_p"] ** 2 + data["ig_n"] ** 2
    nf = measure.noise_figure_db(total, source, temperature)
    progress(f"source at {temperature:.2f} K referred to 290 K")
    return {"nf_db": float(nf[0]),
            "nf_gate_induced_share_pct": float(100 * gate_induced[0] / total[0]),
            "noise_sim_temp_k": temperature}


def tran(folder):
    data = measure.read_wrdata(folder / "tran_wave.txt")
    time = data["time"]

    # Keep the last 20 ns
    window = time >= time[-1] - WINDOW_S * (1 + 1e-9)
    if time[-1] - time[0] < WINDOW_S:
        raise measure.MeasurementError(f"the record is shorter than {WINDOW_S * 1e9:g} ns")
    time = time[window]
    vin = measure.tone_amplitude(time, (data["vin_p"] - data["vin_n"])[window], F0)
    vout = measure.tone_amplitude(time, (data["vout_p"] - data["vout_n"])[window], F0)
    progress(f"tone {vin * 1e3:.3f} mV in, {vout * 1e3:.3f} mV out, differential peak")

    # Average power over the window
    duration = time[-1] - time[0]
    supply = np.trapezoid(data["supply_w"][window], time) / duration
    reference = np.trapezoid(data["reference_w"][window], time) / duration
    return {"gain_db": float(20 * np.log10(vout / vin)),
            "power_mw": float(1e3 * (supply + reference)),
            "supply_mw": float(1e3 * supply),
            "reference_mw": float(1e3 * reference)}


def stab(folder):
    path = folder / "stab_sparams.txt"
    frequency, s = measure.read_sparameters(path, 4)
    progress(f"read {frequency.size} points from {path}")

    # Check the sweep
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("frequency must rise strictly through the sweep")
    if frequency[0] > STAB_START_HZ * (1 + TOLERANCE) or frequency[-1] < STAB_STOP_HZ * (1 - TOLERANCE):
        raise measure.MeasurementError(
            f"sweep covers {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz,"
            f" not {STAB_START_HZ / 1e9:g} to {STAB_STOP_HZ / 1e9:g} GHz")
    band = (frequency >= STAB_START_HZ * (1 - TOLERANCE)) & (frequency <= STAB_STOP_HZ * (1 + TOLERANCE))
    frequency = frequency[band]
    s = s[band]
    density = 1.0 / np.max(np.diff(np.log10(frequency)))
    if density < STAB_POINTS_PER_DECADE * (1 - TOLERANCE):
        raise measure.MeasurementError(
            f"sweep has {density:.1f} points per decade at its sparsest, under {STAB_POINTS_PER_DECADE}")

    # Convert to mixed mode
    sdd, scc = measure.mixed_mode(s)
    progress(f"converted {frequency.size} points to mixed mode")

    # Pick the worst of each mode
    ghz = frequency / 1e9
    results = {}
    for mode, network in (("dm", sdd), ("cm", scc)):
        results[f"mu_{mode}_min"], results[f"mu_{mode}_min_ghz"] = measure.worst(
            measure.mu(network), ghz, "min")
        results[f"fb_{mode}_max"], results[f"fb_{mode}_max_ghz"] = measure.worst(
            measure.feedback_ratio(network), ghz, "max")
    results["stab_points_per_decade"] = density
    return {name: results[name] for name in (
        "mu_dm_min", "mu_dm_min_ghz", "fb_dm_max", "fb_dm_max_ghz",
        "mu_cm_min", "mu_cm_min_ghz", "fb_cm_max", "fb_cm_max_ghz",
        "stab_points_per_decade")}


BENCHES = {"sp": sp, "noise": noise, "stab": stab, "tran": tran}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        progress(f"usage: python3 -m lna.figures {{{'|'.join(BENCHES)}}}")
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("SIGNOFF_DIR is not set")
        return 1
    try:
        results = BENCHES[arguments[0]](Path(folder))
    except (OSError, ValueError, KeyError) as error:
        progress(f"failed: {error!r}")
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
