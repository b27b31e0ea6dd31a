"""Measurements on ngspice results.

Mixed-mode conversion uses scikit-rf (Network.se2gmm); everything else is numpy.
"""

import re
from pathlib import Path

import numpy as np
import skrf

REFERENCE_TEMPERATURE = 290.0


class MeasurementError(ValueError):
    """A measurement whose input cannot give a figure."""


def _finite(name, values):
    array = np.asarray(values)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


# Match

def reflection(impedance, reference):
    """Reflection coefficient of an impedance on a port of the given reference."""
    impedance = _finite("impedance", impedance).astype(complex)
    reference = _finite("reference", reference).astype(complex)
    if np.any(impedance + reference == 0):
        raise MeasurementError("impedance and reference sum to zero")
    return (impedance - reference) / (impedance + reference)


def magnitude_db(value):
    """20 log10 of a magnitude, for S-parameters read back from ngspice."""
    magnitude = np.abs(_finite("value", value))
    if np.any(magnitude == 0):
        raise MeasurementError("a zero magnitude has no value in dB")
    return 20.0 * np.log10(magnitude)


def s11_db(impedance, reference):
    """S11 in dB of an impedance on a port of the given reference."""
    return magnitude_db(reflection(impedance, reference))


# Noise

def noise_figure_db(total, source, source_temperature):
    """Noise figure in dB referred to a 290 K source.

    total and source are output noise power densities (V^2/Hz or any one unit):
    the whole output noise, and the part of it that comes from the source
    resistors at source_temperature in kelvin.
    """
    total = _finite("total noise", total).astype(float)
    source = _finite("source noise", source).astype(float)
    if source_temperature <= 0:
        raise MeasurementError("source temperature must be positive in kelvin")
    if np.any(source <= 0):
        raise MeasurementError("source noise must be positive")
    if np.any(total < source):
        raise MeasurementError("total noise is below the source's own part")

    # Scale the source part to what a 290 K source would give
    reference = source * REFERENCE_TEMPERATURE / source_temperature
    factor = 1.0 + (total - source) / reference
    return 10.0 * np.log10(factor)


# Mixed mode

def mixed_mode(s):
    """Differential and common-mode 2-ports of a single-ended 4-port.

    s has shape (N, 4, 4) with every port at 50 ohm, ordered inp, inn, outp,
    outn. Returns (sdd, scc), each (N, 2, 2), Sdd referred to 100 ohm and Scc
    to 25 ohm.
    """
    s = _finite("S matrix", s).astype(complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise MeasurementError(f"S matrix must have shape (N, 4, 4), not {s.shape}")

    # Convert with pairs (1, 2) and (3, 4), which is se2gmm's own pairing
    frequency = skrf.Frequency.from_f(np.arange(1, s.shape[0] + 1), unit="Hz")
    network = skrf.Network(frequency=frequency, s=s, z0=50.0)
    network.se2gmm(p=2)
    references = network.z0[0]
    if not np.allclose(references, [100.0, 100.0, 25.0, 25.0]):
        raise MeasurementError(f"unexpected mixed-mode references {references}")
    return network.s[:, :2, :2].copy(), network.s[:, 2:, 2:].copy()


# Stability

def _two_port(s):
    s = _finite("S matrix", s).astype(complex)
    if s.shape[-2:] != (2, 2):
        raise MeasurementError(f"S matrix must end in (2, 2), not {s.shape}")
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def mu(s):
    """Edwards-Sinsky stability factor of 2-port S matrices (..., 2, 2)."""
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def feedback_ratio(s):
    """Feedback ratio abs(S12 S21)/(1 - abs(S11)^2 - abs(S22 - D S11*)).

    mu > 1 exactly where the ratio lies in [0, 1). Where the denominator is
    zero or negative the ratio is returned as infinity, so that a search for
    the greatest ratio never passes over such a point.
    """
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    margin = 1.0 - np.abs(s11) ** 2 - np.abs(s22 - delta * np.conj(s11))
    coupling = np.abs(s12 * s21)
    safe = np.where(margin > 0, margin, 1.0)
    return np.where(margin > 0, coupling / safe, np.inf)


# Worst case

def worst(values, positions, pick):
    """The least (pick "min") or greatest (pick "max") value and its position.

    Infinite values are kept, because an infinite feedback ratio is a real worst case.
    """
    values = np.asarray(values, dtype=float)
    positions = np.asarray(positions)
    if values.size == 0:
        raise MeasurementError("values is empty")
    if np.any(np.isnan(values)):
        raise MeasurementError("values holds NaN")
    if values.ndim != 1 or positions.shape != values.shape:
        raise MeasurementError("values and positions must be 1-D of one length")
    if pick == "min":
        index = int(np.argmin(values))
    elif pick == "max":
        index = int(np.argmax(values))
    else:
        raise MeasurementError(f"pick must be 'min' or 'max', not {pick!r}")
    return float(values[index]), positions[index]


# Compression

def compression_point(input_dbm, gain_db=None, amplitude=None):
    """Input 1 dB compression point in dBm from a power sweep.

    Give either the gain in dB or the output amplitude at each input power.
    The small-signal gain is the gain at the lowest input power.
    """
    input_dbm = _finite("input power", input_dbm).astype(float)
    if (gain_db is None) == (amplitude is None):
        raise MeasurementError("give exactly one of gain_db and amplitude")

    # Take gain from amplitude
    if amplitude is not None:
        amplitude = _finite("amplitude", amplitude).astype(float)
        if np.any(amplitude <= 0):
            raise MeasurementError("output amplitude must be positive")
        if amplitude.shape != input_dbm.shape:
            raise MeasurementError("input power and amplitude differ in length")
        gain_db = 20.0 * np.log10(amplitude) - input_dbm
    gain_db = _finite("gain", gain_db).astype(float)
    if input_dbm.ndim != 1 or gain_db.shape != input_dbm.shape:
        raise MeasurementError("input power and gain must be 1-D of one length")
    if input_dbm.size < 3:
        raise MeasurementError(f"a sweep of {input_dbm.size} points is too short")

    # Sort by input power
    order = np.argsort(input_dbm, kind="stable")
    power = input_dbm[order]
    gain = gain_db[order]
    if np.any(np.diff(power) <= 0):
        raise MeasurementError("input power repeats in the sweep")

    # Find the first point 1 dB down and interpolate
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"gain never falls 1 dB below {gain[0]:.3f} dB up to {power[-1]:.3f} dBm")
    index = int(below[0])
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(power[index - 1] + fraction * (power[index] - power[index - 1]))


# Tone amplitude

def tone_amplitude(time, signal, frequency, periods=None, points_per_period=64):
    """Peak amplitude of a tone of known frequency in a transient waveform.

    The last whole periods of the record (all that fit, unless periods is
    given) are resampled onto a uniform grid and summed against one Fourier bin.
    """
    time = _finite("time", time).astype(float)
    signal = _finite("signal", signal).astype(float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasurementError("time and signal must be 1-D of one length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly over two points or more")
    if frequency <= 0:
        raise MeasurementError("tone frequency must be positive")
    if points_per_period < 8:
        raise MeasurementError("use 8 points per period or more")

    # Count the whole periods in the record
    period = 1.0 / frequency
    available = int(np.floor((time[-1] - time[0]) / period * (1.0 + 1e-9)))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise MeasurementError(
            f"{periods} periods asked, {available} whole periods in the record")

    # Resample onto a uniform grid
    count = int(periods * points_per_period)
    start = time[-1] - periods * period
    offsets = np.arange(count) * (period / points_per_period)
    samples = np.interp(start + offsets, time, signal)

    # Sum against the tone's bin
    phasor = 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * offsets))
    return float(np.abs(phasor))


# ngspice wrdata files

def read_wrdata(path, names=None):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under one name (real part,
    then imaginary part) and is returned complex. Returns a dict of arrays,
    the scale (frequency or time) first. With names, only those vectors are
    returned, found by ngspice's own case-insensitive matching.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    text = path.read_text()
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # wrdata ends every line, so a file without a final newline was cut short
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} ends inside a line, so it was cut short")

    # Group header columns into vectors
    header = lines[0]
    if _numeric(header[0]):
        raise MeasurementError(f"{path} has no header row (set wr_vecnames)")
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name.lower() in (key.lower() for key in columns):
            raise MeasurementError(
                f"{path} names {name} twice (set wr_singlescale for one scale column)")
        columns[name] = (index, width)
        index += width

    # Parse numbers
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path} has a header and no data")
    table = np.empty((len(rows), len(header)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            table[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number} holds a non-numeric entry") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    # Build the vectors
    vectors = {}
    for name, (index, width) in columns.items():
        if width == 2:
            vectors[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            vectors[name] = table[:, index].copy()
    if names is None:
        return vectors
    return _pick(vectors, names, path)


def _numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _pick(vectors, names, path):
    lookup = {key.lower(): key for key in vectors}
    missing = [name for name in names if name.lower() not in lookup]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    return {name: vectors[lookup[name.lower()]] for name in names}


def read_sparameters(path, ports):
    """Frequency and S matrix (N, n, n) from a wrdata table of S_i_j.

    ports is the port count n, for ports 1 to n, or the port numbers in the matrix's order.
    """
    numbers = list(range(1, ports + 1)) if isinstance(ports, int) else list(ports)
    ports = len(numbers)
    names = [f"S_{row}_{column}" for row in numbers for column in numbers]
    vectors = read_wrdata(path)
    scale = next(iter(vectors))
    if scale.lower() != "frequency":
        raise MeasurementError(f"{path} has scale {scale}, not frequency")
    picked = _pick(vectors, names, path)
    real = [name for name, vector in picked.items() if not np.iscomplexobj(vector)]
    if real:
        raise MeasurementError(f"{path} holds {', '.join(real)} as real, not complex")
    frequency = vectors[scale]
    s = np.stack([picked[name] for name in names], axis=-1).reshape(-1, ports, ports)
    return frequency, s


# ngspice ascii raw files

def read_raw_ascii(path):
    """Read a real plot that ngspice wrote with filetype=ascii.

    Returns a dict of arrays in the file's order, the scale first. Values that are
    not finite are kept, so that the caller can count them.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    text = path.read_text()
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} ends inside a line, so it was cut short")
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasurementError(f"{path} has no Values: section")

    # Read the header
    fields = dict(re.findall(r"^(Flags|No\. Variables|No\. Points): *(.*)$", head, re.MULTILINE))
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasurementError(f"{path} is not a real plot (flags {fields.get('Flags')!r})")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} gives no count of variables and points") from None
    names = re.findall(r"^\t(\d+)\t(\S+)\t\S+$", head, re.MULTILINE)
    if [int(index) for index, _ in names] != list(range(count)):
        raise MeasurementError(f"{path} lists {len(names)} variables, not {count} in order")

    # Read the values, each point led by its index
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(f"{path} holds {len(tokens)} numbers, not the {points * (count + 1)}"
                               f" of {points} points of {count} variables")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError:
        raise MeasurementError(f"{path} holds a non-numeric entry") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path} numbers its points out of order")
    return {name: table[:, column + 1].copy() for column, (_, name) in enumerate(names)}
