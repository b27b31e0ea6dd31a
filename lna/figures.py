"""Bench figures from what the decks write into their run folder."""

import os
import re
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

# Core width over the replica's (48 um against 4 um)
REPLICA_RATIO = 12
P1DB_WINDOW_S = 10e-9
P1DB_CHECK_DBM = -22
P1DB_FILE = re.compile(r"p1db_(-?\d+(?:\.\d+)?)dbm\.txt")

# The p1db deck as signoff ran it, for its levels and the length of each transient
RUN_DECK = "run.sp"
P1DB_SWEEP = re.compile(r"^\s*foreach\s+level\s+(.+?)\s*$", re.MULTILINE | re.IGNORECASE)
P1DB_TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.MULTILINE | re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)

# Band that the sp table must cover
BAND_HZ = (2.40e9, 2.48e9)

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


def check_band(path, frequency):
    """The table must rise strictly and cover the whole band."""
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"{path}: frequency must rise strictly through the sweep")
    low, high = BAND_HZ
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise measure.MeasurementError(
            f"{path} covers {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz,"
            f" not the band's {low / 1e9:.2f} to {high / 1e9:.2f} GHz")


def sp(folder, received=False):
    """S11 over the band and gain at F0; with received, the level against the source's
    open-circuit voltage too, from the drive columns vopen_p and vopen_n that the sp deck
    writes and the trim bench's deck does not."""
    path = folder / "sp_band.txt"
    data = measure.read_wrdata(path)
    frequency = data["frequency"]
    check_band(path, frequency)

    # Differential input impedance and S11 across the band
    vin = data["vin_p"] - data["vin_n"]
    iin = (data["iin_p"] - data["iin_n"]) / 2
    s11 = measure.s11_db(vin / iin, DIFFERENTIAL_OHM)
    s11_worst, s11_ghz = measure.worst(s11, frequency / 1e9, "max")
    progress(f"S11 over {frequency.size} points, worst at {s11_ghz:.4f} GHz")

    # Voltage gain from the matched port into the mixer load
    vout = data["vout_p"] - data["vout_n"]
    gain = measure.magnitude_db(at_frequency(frequency, vout / vin, F0))
    results = {"s11_band_db": s11_worst, "s11_worst_ghz": s11_ghz, "gain_db": float(gain)}

    # Output against the source's open-circuit voltage
    if received:
        drive = measure.read_wrdata(path, ["vopen_p", "vopen_n"])
        vopen = at_frequency(frequency, drive["vopen_p"] - drive["vopen_n"], F0)
        results["received_db"] = float(measure.magnitude_db(at_frequency(frequency, vout, F0) / vopen))
        progress(f"open-circuit drive {abs(vopen):.4g} V differential at {F0 / 1e9:g} GHz")
    return results


def nonfinite_noise_terms(path):
    """The noise terms of a raw file that are not finite, each with its device.

    A device's term is onoise_NAME (resistors, with _thermal and _1overf parts) or onoise.NAME
    (MOS, with .id, .rg and other parts); the totals onoise_spectrum and inoise_spectrum are
    not terms.
    """
    vectors = measure.read_raw_ascii(path)
    terms = [name for name in vectors if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    if not terms:
        raise measure.MeasurementError(f"{path} holds no onoise term")
    found = {}
    for name in terms:
        if np.all(np.isfinite(vectors[name])):
            continue
        owners = [other for other in terms if name.startswith(other) and name[len(other):len(other) + 1] in ("_", ".")]
        device = max(owners, key=len) if owners else name
        found[name] = device.removeprefix("onoise").lstrip("_.")
    return found


def noise(folder, terms=False):
    """NF at F0; with terms, also the count of noise terms that are not finite, from the
    noise_terms.raw that the noise deck and the trim bench's deck write."""
    data = measure.read_wrdata(folder / "noise_spot.txt")
    temperature = float(data["temp_c"][0]) + 273.15

    # Densities are in V/sqrt(Hz); the figure takes powers
    total = data["total"] ** 2
    source = data["source_p"] ** 2 + data["source_n"] ** 2
    gate_induced = data["ig_p"] ** 2 + data["ig_n"] ** 2
    nf = measure.noise_figure_db(total, source, temperature)
    progress(f"source at {temperature:.2f} K referred to 290 K")
    results = {"nf_db": float(nf[0]),
               "nf_gate_induced_share_pct": float(100 * gate_induced[0] / total[0]),
               "noise_sim_temp_k": temperature}

    # Count the terms that .noise left out of its total
    if terms:
        nonfinite = nonfinite_noise_terms(folder / "noise_terms.raw")
        devices = sorted(set(nonfinite.values()))
        if nonfinite:
            progress(f"{len(nonfinite)} noise terms are not finite and left out of the total,"
                     f" of {len(devices)} devices: {', '.join(devices)}")
        else:
            progress("every noise term is finite")
        results["noise_nonfinite_terms"] = len(nonfinite)
    return results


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

    def average(name):
        return float(np.trapezoid(data[name][window], time) / duration)

    supply = average("supply_w")
    reference = average("reference_w")

    # Core current per side against the replica's copy of the pin current
    copy = REPLICA_RATIO * average("iref_pin_a")
    if copy <= 0:
        raise measure.MeasurementError("no current enters the reference pin")
    errors = {side: 100 * (average(f"core_{side}_a") / copy - 1) for side in ("p", "n")}
    progress(f"core {average('core_p_a') * 1e3:.4f} and {average('core_n_a') * 1e3:.4f} mA"
             f" against {copy * 1e3:.4f} mA")

    # Least Vds - Vdsat of the input devices and cascodes
    margins = {name: float(np.min(data[f"margin_{name}"][window]))
               for name in ("m1p", "m1n", "m3p", "m3n")}

    # Reference pin's compliance and the vcas source's margin over the whole run
    compliance = float(np.min(data["vdd_pin_v"] - data["iref_pin_v"]))
    source_margin = float(np.min(data["margin_vcas_source"]))
    progress(f"reference pin {compliance:.4f} V under vdd, vcas source {source_margin:.4f} V over Vdsat")
    return {"gain_db": float(20 * np.log10(vout / vin)),
            "power_mw": float(1e3 * (supply + reference)),
            "supply_mw": float(1e3 * supply),
            "reference_mw": float(1e3 * reference),
            "iref_v": average("iref_pin_v"),
            "iref_compliance_v": compliance,
            "vcas_source_margin_v": source_margin,
            "core_current_ma": average("core_p_a") * 1e3,
            "core_current_error_pct": max(abs(value) for value in errors.values()),
            "core_current_signed_error_pct": max(errors.values(), key=abs),
            "core_current_error_p_pct": errors["p"],
            "core_current_error_n_pct": errors["n"],
            "headroom_v": min(margins.values()),
            "headroom_m1_v": min(margins["m1p"], margins["m1n"]),
            "headroom_m3_v": min(margins["m3p"], margins["m3n"])}


def stab_sweep(path, ports):
    """Frequency and S matrix of one stability sweep, checked for span and density."""
    frequency, s = measure.read_sparameters(path, ports)
    progress(f"read {frequency.size} points from {path}")
    frequency, keep, density = stab_span(path, frequency)
    return frequency, s[keep], density


def stab_span(path, frequency):
    """The sweep's points inside 0.1 to 10 GHz and their density, after checking both."""
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"{path}: frequency must rise strictly through the sweep")
    if frequency[0] > STAB_START_HZ * (1 + TOLERANCE) or frequency[-1] < STAB_STOP_HZ * (1 - TOLERANCE):
        raise measure.MeasurementError(
            f"{path}: sweep covers {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz,"
            f" not {STAB_START_HZ / 1e9:g} to {STAB_STOP_HZ / 1e9:g} GHz")
    keep = (frequency >= STAB_START_HZ * (1 - TOLERANCE)) & (frequency <= STAB_STOP_HZ * (1 + TOLERANCE))
    density = 1.0 / np.max(np.diff(np.log10(frequency[keep])))
    if density < STAB_POINTS_PER_DECADE * (1 - TOLERANCE):
        raise measure.MeasurementError(
            f"{path}: sweep has {density:.1f} points per decade at its sparsest, under {STAB_POINTS_PER_DECADE}")
    return frequency[keep], keep, density


def stab(folder):
    results = {}

    # Mu and feedback ratio of each mode, at the board and at the IP's pins
    sweeps = (("", folder / "stab_sparams.txt", 4), ("_pins", folder / "stab_sparams_pins.txt", (5, 6, 3, 4)))
    for suffix, path, ports in sweeps:
        frequency, s, density = stab_sweep(path, ports)
        sdd, scc = measure.mixed_mode(s)
        progress(f"converted {frequency.size} points of {path.name} to mixed mode")
        ghz = frequency / 1e9
        for mode, network in (("dm", sdd), ("cm", scc)):
            results[f"mu_{mode}{suffix}_min"], results[f"mu_{mode}{suffix}_min_ghz"] = measure.worst(
                measure.mu(network), ghz, "min")
            results[f"fb_{mode}{suffix}_max"], results[f"fb_{mode}{suffix}_max_ghz"] = measure.worst(
                measure.feedback_ratio(network), ghz, "max")
        if not suffix:
            results["stab_points_per_decade"] = density

    # Common-mode source return with the IP off, which must stay inductive
    path = folder / "stab_return.txt"
    data = measure.read_wrdata(path, ["frequency", "zret_re", "zret_im"])
    progress(f"read {data['frequency'].size} points from {path}")
    frequency, keep, _ = stab_span(path, data["frequency"])
    impedance = data["zret_re"][keep] + 1j * data["zret_im"][keep]
    phase = np.degrees(np.angle(impedance))
    ghz = frequency / 1e9
    results["cm_return_phase_min_deg"], results["cm_return_phase_min_ghz"] = measure.worst(phase, ghz, "min")
    results["cm_return_ohm_10ghz_re"] = float(impedance[-1].real)
    results["cm_return_ohm_10ghz_im"] = float(impedance[-1].imag)
    return results


def drive_amplitude(dbm):
    """Peak source voltage per side for an available power into 100 ohm."""
    watts = 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)
    return np.sqrt(8 * DIFFERENTIAL_OHM * watts) / 2


def p1db_levels(folder):
    """The levels that the deck wrote, in rising order, with their files."""
    levels = {}
    for path in folder.glob("p1db_*dbm.txt"):
        match = P1DB_FILE.fullmatch(path.name)
        if not match:
            raise measure.MeasurementError(f"{path} names no input level")
        levels[float(match.group(1))] = path
    if not levels:
        raise FileNotFoundError(f"no p1db_LEVELdbm.txt file in {folder}")
    return sorted(levels.items())


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise measure.MeasurementError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def p1db_deck(folder):
    """The levels that the deck sweeps and the stop time of each transient, from the deck that ran."""
    path = folder / RUN_DECK
    if not path.is_file():
        raise FileNotFoundError(f"no {RUN_DECK} in {folder}, which names the levels of the sweep")
    text = path.read_text()
    sweeps = P1DB_SWEEP.findall(text)
    stops = {spice_number(stop) for _, stop in P1DB_TRAN.findall(text)}
    if len(sweeps) != 1:
        raise measure.MeasurementError(f"{path} holds {len(sweeps)} 'foreach level' lines, not one")
    if len(stops) != 1:
        raise measure.MeasurementError(f"{path} holds transients of {len(stops)} lengths, not one")
    return sorted(spice_number(level) for level in sweeps[0].split()), stops.pop()


def p1db(folder):
    levels = p1db_levels(folder)
    expected, stop = p1db_deck(folder)
    found = [dbm for dbm, _ in levels]
    missing = [level for level in expected if level not in found]
    extra = [level for level in found if level not in expected]
    if missing or extra:
        raise measure.MeasurementError(
            f"the deck sweeps {len(expected)} levels; {folder} lacks "
            f"{', '.join(f'{level:g}' for level in missing) or 'none'} dBm and has "
            f"{', '.join(f'{level:g}' for level in extra) or 'no'} other levels")
    progress(f"{len(levels)} levels from {levels[0][0]:g} to {levels[-1][0]:g} dBm")
    gains = []
    side_peak = None
    for dbm, path in levels:
        data = measure.read_wrdata(path, ["time", "vsrc", "vout_p", "vout_n"])
        time = data["time"]

        # Check the record runs to the transient's end, then keep the last 10 ns
        if time[-1] < stop * (1 - TOLERANCE):
            raise measure.MeasurementError(
                f"{path} ends at {time[-1] * 1e9:.4g} ns, before the transient's {stop * 1e9:g} ns")
        if time[-1] - time[0] < P1DB_WINDOW_S:
            raise measure.MeasurementError(f"{path} is shorter than {P1DB_WINDOW_S * 1e9:g} ns")
        window = time >= time[-1] - P1DB_WINDOW_S * (1 + 1e-9)
        time = time[window]

        # Check the source against the level in the file's name
        source = measure.tone_amplitude(time, data["vsrc"][window], F0)
        expected = 2 * drive_amplitude(dbm)
        if abs(source / expected - 1) > 0.01:
            raise measure.MeasurementError(
                f"{path} has a {source * 1e3:.4g} mV source tone, not the {expected * 1e3:.4g} mV"
                f" of {dbm:g} dBm")

        # Gain against the source voltage, so that the input match stays inside the figure
        output = measure.tone_amplitude(time, (data["vout_p"] - data["vout_n"])[window], F0)
        gains.append(20 * np.log10(output / source))
        progress(f"{dbm:+6.1f} dBm: gain {gains[-1]:.2f} dB")
        if dbm == P1DB_CHECK_DBM:
            side = data["vout_p"][window]
            side_peak = float(np.max(np.abs(side - np.mean(side))))

    if side_peak is None:
        raise measure.MeasurementError(f"the sweep has no level at {P1DB_CHECK_DBM} dBm")
    power = np.array([dbm for dbm, _ in levels])
    point = measure.compression_point(power, gain_db=np.array(gains))
    return {"ip1db_dbm": point, "p1db_small_signal_gain_db": float(gains[0]),
            "vout_side_peak_m22dbm_v": side_peak}


def sp_bench(folder):
    return sp(folder, received=True)


def noise_bench(folder):
    return noise(folder, terms=True)


BENCHES = {"sp": sp_bench, "noise": noise_bench, "stab": stab, "tran": tran, "p1db": p1db}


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
