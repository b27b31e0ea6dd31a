"""Amplifier model on the half-circuit."""

import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from lna import measure

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
REFERENCE_TEMPERATURE = 290.0
F0 = 2.44e9

# Board, as in benches/board.spice
SOURCE_OHM = 50.0
BLOCK_F = 10e-12
LG_H = 13.3e-9
LG_Q = 30.0
PAD_F = 60e-15
RGATE_OHM = 5.0

# Inductors, as in cells/lna.spice; ind_q sets its loss at F0
LS_H = 1.6e-9
LS_Q = 10.0
TANK_H = 2e-9
TANK_Q = 10.0

# Induced gate noise estimate of benches/noise.spice
GATE_NOISE_S = 3.49e-3

# Codes, searched as benches/trim_search.inc does
CEX_CODES = 8
TANK_CODES = 4
CEX_ORDER = (3, 4, 2, 5, 1, 6, 0, 7)
TANK_ORDER = (1, 2, 0, 3)
BAND_HZ = np.linspace(2.40e9, 2.48e9, 17)

# The search tries the C_ex codes at tank code 2 unless the tank code is held
SEARCH_TANK_CODE = 2

# S11 minimum search
SEARCH_HZ = (1.9e9, 3.1e9)
SEARCH_STEP_HZ = 1e6

# Compression: cubic device law, and the output knee where the drain current is 5% down
COMPRESSION_1DB = 0.145
KNEE_FRACTION = 0.95
GATE_FIT_V = 0.1

# Half-circuit nodes: source side of the DC block, L_G, pad, gate, source, output
NODE_SOURCE, NODE_BLOCK, NODE_PAD, NODE_GATE, NODE_SOURCE_PIN, NODE_OUT = range(6)
NODE_COUNT = 6

# Temperatures that the model may be asked at, those of the specification
TEMPERATURE_RANGE_C = (-40.0, 85.0)

# Rows and vectors after the scale of each block file, as benches/model_blocks.spice and
# benches/model_curves.spice write them; True marks a complex vector
AC_POINTS = 25
GATE_SWEEP_POINTS = 61
OUT_SWEEP_POINTS = 161
PORTS = ("g", "s", "o")
BANK_VECTORS = tuple(f"bank{code}_{pair}" for code in (0, 7) for pair in ("gg", "sg", "gs", "ss"))
BLOCK_FILES = {
    "op": (1, {name: False for name in ("temp_out", "gate_v", "out_dc")}),
    "core": (AC_POINTS, {f"core_{drive}_{kind}{port}": True
                         for drive in PORTS for kind in ("v", "i") for port in PORTS}),
    "passive": (AC_POINTS, {name: True for name in
                            (*BANK_VECTORS, "tank0_y", "tank3_y", "mixer_y", "bias_y")}),
    "noise": (1, {"core_noise": False}),
    "gate_sweep": (GATE_SWEEP_POINTS, {"gate_drive": False, "drain_a": False}),
    "out_sweep": (OUT_SWEEP_POINTS, {"out_v": False, "drain_a": False}),
}


class ModelError(ValueError):
    """Block data that cannot give a model."""


@dataclass(frozen=True)
class Admittance:
    """Y(f) = g0 + g2 (f/F0)^2 + j 2 pi f c, elementwise over a port matrix."""

    g0: np.ndarray
    g2: np.ndarray
    c: np.ndarray

    def __call__(self, frequency):
        ratio = frequency / F0
        return self.g0 + self.g2 * ratio**2 + 1j * 2 * math.pi * frequency * self.c

    @classmethod
    def fit(cls, frequency, y):
        """Least-squares fit to samples y of shape (N, ...) at N frequencies."""
        frequency = np.asarray(frequency, dtype=float)
        y = np.asarray(y, dtype=complex)
        if frequency.ndim != 1 or y.shape[0] != frequency.size or frequency.size < 3:
            raise ModelError("an admittance fit needs three frequencies or more")
        flat = y.reshape(frequency.size, -1)
        real = np.column_stack([np.ones_like(frequency), (frequency / F0) ** 2])
        (g0, g2), *_ = np.linalg.lstsq(real, flat.real, rcond=None)
        imaginary = (2 * math.pi * frequency)[:, None]
        c = np.linalg.lstsq(imaginary, flat.imag, rcond=None)[0][0]
        shape = y.shape[1:]
        return cls(g0.reshape(shape), g2.reshape(shape), c.reshape(shape))

    def error(self, frequency, y):
        """Largest error of the fit against its samples, in siemens."""
        return float(np.max(np.abs(np.array([self(f) for f in frequency]) - y)))

    def blend(self, other, weight):
        return Admittance(*(a + weight * (b - a) for a, b in
                            ((self.g0, other.g0), (self.g2, other.g2), (self.c, other.c))))


@dataclass(frozen=True)
class Routes:
    """Capacitance of the routes between blocks at the gate, source and output of the
    half-circuit, in farads."""

    gate: float
    source: float
    out: float


@dataclass(frozen=True)
class Blocks:
    """Figures of the block simulations at one temperature."""

    temperature: float
    core: Admittance
    bank_code0: Admittance
    bank_code7: Admittance
    tank_code0: Admittance
    tank_code3: Admittance
    mixer: Admittance
    bias: Admittance
    core_noise: float
    gate_volts: float
    out_dc: float
    g1: float
    g3: float
    knee: float
    fit_error: float

    def blend(self, other, weight):
        values = {}
        for field in fields(self):
            first, second = getattr(self, field.name), getattr(other, field.name)
            if isinstance(first, Admittance):
                values[field.name] = first.blend(second, weight)
            elif field.name == "fit_error":
                values[field.name] = max(first, second)
            else:
                values[field.name] = first + weight * (second - first)
        return Blocks(**values)


# Reading the block runs

def _read(folder, name, index):
    """One block file, checked against the rows and vectors that its deck writes."""
    path = Path(folder) / f"blocks_{name}_t{index}"
    data = measure.read_wrdata(path)
    rows, expected = BLOCK_FILES[name]
    found = list(data)[1:]
    if found != list(expected):
        raise ModelError(f"{path} holds the vectors {', '.join(found)}, not {', '.join(expected)}")
    kinds = [vector for vector, complex_ in expected.items() if np.iscomplexobj(data[vector]) != complex_]
    if kinds:
        raise ModelError(f"{path} holds {', '.join(kinds)} as the wrong kind (real or complex)")
    length = next(iter(data.values())).size
    if length != rows:
        raise ModelError(f"{path} holds {length} rows, not the {rows} that its deck writes")
    return data


def _core_admittance(frequency, data):
    drives = ("g", "s", "o")
    volts = np.stack([np.stack([data[f"core_{drive}_v{port}"] for drive in drives], axis=-1)
                      for port in drives], axis=1)
    amps = np.stack([np.stack([data[f"core_{drive}_i{port}"] for drive in drives], axis=-1)
                     for port in drives], axis=1)
    if np.any(np.abs(np.linalg.det(volts)) < 1e-12):
        raise ModelError("the core's three drives are not independent")
    return amps @ np.linalg.inv(volts)


def _cubic(drive, current):
    """g1 and g3 of the drain current against gate drive, fitted within GATE_FIT_V."""
    inside = np.abs(drive) <= GATE_FIT_V * (1 + 1e-9)
    if np.count_nonzero(inside) < 9:
        raise ModelError("the gate sweep has too few points for a cubic fit")
    coefficients = np.polynomial.polynomial.polyfit(drive[inside], current[inside], 5)
    return float(coefficients[1]), float(coefficients[3])


def _knee(volts, current, out_dc):
    order = np.argsort(volts)
    volts, current = volts[order], current[order]
    nominal = float(np.interp(out_dc, volts, current))
    if nominal <= 0:
        raise ModelError("the output sweep carries no drain current at the output's DC level")
    low = np.nonzero(current < KNEE_FRACTION * nominal)[0]
    low = low[volts[low] < out_dc]
    if low.size == 0:
        raise ModelError("the output sweep never reaches the knee")
    index = int(low[-1])
    return float(np.interp(KNEE_FRACTION * nominal, current[index:index + 2], volts[index:index + 2]))


def read_blocks(folder, index):
    """Blocks from the files of temperature index 0 or 1 in a run folder."""
    try:
        op = _read(folder, "op", index)
        core = _read(folder, "core", index)
        passive = _read(folder, "passive", index)
        noise = _read(folder, "noise", index)
        gate = _read(folder, "gate_sweep", index)
        out = _read(folder, "out_sweep", index)
    except KeyError as error:
        raise ModelError(f"block data lacks {error}") from None

    frequency = core["frequency"]
    if not np.allclose(frequency, passive["frequency"]):
        raise ModelError("core and passive blocks were swept at different frequencies")
    try:
        y_core = _core_admittance(frequency, core)
        bank = {code: np.stack([np.stack([passive[f"bank{code}_gg"], passive[f"bank{code}_gs"]], -1),
                                np.stack([passive[f"bank{code}_sg"], passive[f"bank{code}_ss"]], -1)], 1)
                for code in (0, 7)}
        fitted = {"core": (y_core, Admittance.fit(frequency, y_core)),
                  "bank_code0": (bank[0], Admittance.fit(frequency, bank[0])),
                  "bank_code7": (bank[7], Admittance.fit(frequency, bank[7]))}
        for name, column in (("tank_code0", "tank0_y"), ("tank_code3", "tank3_y"),
                             ("mixer", "mixer_y"), ("bias", "bias_y")):
            fitted[name] = (passive[column], Admittance.fit(frequency, passive[column]))
        out_dc = float(op["out_dc"][0])
        g1, g3 = _cubic(gate["gate_drive"], gate["drain_a"])
        knee = _knee(out["out_v"], out["drain_a"], out_dc)
        core_noise = float(np.abs(noise["core_noise"][0]) ** 2)
    except KeyError as error:
        raise ModelError(f"block data lacks {error}") from None
    if core_noise <= 0 or g1 <= 0:
        raise ModelError("the core shows no noise or no transconductance")

    error = max(fit.error(frequency, samples) for samples, fit in fitted.values())
    return Blocks(temperature=float(op["temp_out"][0]),
                  **{name: fit for name, (_, fit) in fitted.items()},
                  core_noise=core_noise, gate_volts=float(op["gate_v"][0]), out_dc=out_dc,
                  g1=g1, g3=g3, knee=knee, fit_error=error)


# Network

def _series(resistance, inductance, frequency):
    return 1 / (resistance + 1j * 2 * math.pi * frequency * inductance)


def _inductor(inductance, q, frequency):
    return _series(2 * math.pi * F0 * inductance / q, inductance, frequency)


def _stamp(matrix, first, second, admittance):
    matrix[first, first] += admittance
    if second is not None:
        matrix[second, second] += admittance
        matrix[first, second] -= admittance
        matrix[second, first] -= admittance


class Model:
    """Match, gain, noise and compression of the amplifier from its block figures.

    The C_ex bank is held to its design weights, Y(code) = Y(0) + code (Y(7) - Y(0))/7, and
    the tank bank likewise with Y(3). Block figures are interpolated linearly in temperature
    between the two temperatures that were simulated. The routes between blocks are the
    macro's, which the block runs on the leaves do not see.
    """

    def __init__(self, first, second, routes):
        if abs(first.temperature - second.temperature) < 1:
            raise ModelError("the two block runs must be at different temperatures")
        self.first, self.second, self.routes = first, second, routes

    @classmethod
    def from_folder(cls, folder, routes):
        return cls(read_blocks(folder, 0), read_blocks(folder, 1), routes)

    def blocks(self, temperature=None):
        """Block figures at a temperature, by default the first block run's."""
        if temperature is None:
            return self.first
        temperature = checked_temperature(temperature)
        weight = (temperature - self.first.temperature) / (self.second.temperature - self.first.temperature)
        return self.first.blend(self.second, weight)

    # Admittance matrix of the half-circuit

    @staticmethod
    def bank(blocks, code):
        code = checked_code("C_ex", code, CEX_CODES)
        return blocks.bank_code0.blend(blocks.bank_code7, code / (CEX_CODES - 1))

    @staticmethod
    def tank(blocks, code):
        code = checked_code("tank", code, TANK_CODES)
        return blocks.tank_code0.blend(blocks.tank_code3, code / (TANK_CODES - 1))

    def elements(self, blocks, frequency, cex_code, tank_code):
        """Each element of the half-circuit as (name, nodes, admittance), None for ground."""
        w = 2 * math.pi * frequency
        gate, source, out = NODE_GATE, NODE_SOURCE_PIN, NODE_OUT
        return [
            ("dc block", (NODE_SOURCE, NODE_BLOCK), 1j * w * BLOCK_F),
            ("L_G", (NODE_BLOCK, NODE_PAD), _inductor(LG_H, LG_Q, frequency)),
            ("pad", (NODE_PAD, None), 1j * w * PAD_F),
            ("gate resistance", (NODE_PAD, gate), 1 / RGATE_OHM),
            ("routes", (gate, None), 1j * w * self.routes.gate),
            ("routes", (source, None), 1j * w * self.routes.source),
            ("routes", (out, None), 1j * w * self.routes.out),
            ("bias feed", (gate, None), blocks.bias(frequency)),
            ("C_ex bank", (gate, source), self.bank(blocks, cex_code)(frequency)),
            ("core", (gate, source, out), blocks.core(frequency)),
            ("Ls", (source, None), _inductor(LS_H, LS_Q, frequency)),
            ("tank inductor", (out, None), _inductor(TANK_H, TANK_Q, frequency)),
            ("tank bank", (out, None), self.tank(blocks, tank_code)(frequency)),
            ("mixer", (out, None), blocks.mixer(frequency)),
        ]

    def matrix(self, blocks, frequency, cex_code, tank_code, with_source):
        matrix = np.zeros((NODE_COUNT, NODE_COUNT), dtype=complex)
        for name, nodes, admittance in self.elements(blocks, frequency, cex_code, tank_code):
            if np.ndim(admittance) == 0:
                _stamp(matrix, nodes[0], nodes[1], admittance)
            else:
                # multi-port block, each port to ground
                index = np.array(nodes)
                matrix[np.ix_(index, index)] += admittance
        if with_source:
            _stamp(matrix, NODE_SOURCE, None, 1 / SOURCE_OHM)
        return matrix

    # Small-signal figures

    def input_impedance(self, frequency, cex_code, tank_code=SEARCH_TANK_CODE, temperature=None):
        blocks = self.blocks(temperature)
        return np.array([np.linalg.solve(self.matrix(blocks, f, cex_code, tank_code, False),
                                         np.eye(NODE_COUNT)[NODE_SOURCE])[NODE_SOURCE]
                         for f in np.atleast_1d(frequency)])

    def s11_db(self, frequency, cex_code, tank_code=SEARCH_TANK_CODE, temperature=None):
        return measure.s11_db(self.input_impedance(frequency, cex_code, tank_code, temperature),
                              SOURCE_OHM)

    def gain_db(self, cex_code, tank_code, temperature=None, frequency=F0):
        """Voltage gain from the source side of the DC block to the output, at one frequency."""
        blocks = self.blocks(temperature)
        volts = np.linalg.solve(self.matrix(blocks, frequency, cex_code, tank_code, False),
                                np.eye(NODE_COUNT)[NODE_SOURCE])
        return float(measure.magnitude_db(volts[NODE_OUT] / volts[NODE_SOURCE]))

    def s11_minimum(self, cex_code, tank_code=SEARCH_TANK_CODE, temperature=None):
        """Frequency of the S11 minimum, refined by a parabola through |S11|^2."""
        frequency = np.arange(SEARCH_HZ[0], SEARCH_HZ[1] + SEARCH_STEP_HZ / 2, SEARCH_STEP_HZ)
        s11 = self.s11_db(frequency, cex_code, tank_code, temperature)
        return minimum_frequency(frequency, s11)

    # Trim

    def predict_cex_code(self, temperature=None, tank_code=SEARCH_TANK_CODE):
        best, best_worst = None, math.inf
        for code in CEX_ORDER:
            worst = float(np.max(self.s11_db(BAND_HZ, code, tank_code, temperature)))
            if worst < best_worst:
                best, best_worst = code, worst
        return best

    def predict_tank_code(self, cex_code, temperature=None):
        best, best_gain = None, -math.inf
        for code in TANK_ORDER:
            gain = self.gain_db(cex_code, code, temperature)
            if gain > best_gain:
                best, best_gain = code, gain
        return best

    def predict_codes(self, temperature=None):
        cex = self.predict_cex_code(temperature)
        return cex, self.predict_tank_code(cex, temperature)

    # Noise

    def noise_terms(self, cex_code, tank_code, temperature=None, frequency=F0):
        """Output noise power density of each term in V^2/Hz, sources at the simulation
        temperature, as the noise bench takes them."""
        blocks = self.blocks(temperature)
        kelvin = blocks.temperature + KELVIN
        thermal = 4 * BOLTZMANN * kelvin
        impedance = np.linalg.inv(self.matrix(blocks, frequency, cex_code, tank_code, True))
        row = impedance[NODE_OUT]

        def transfer(nodes):
            return np.array([row[node] if node is not None else 0.0 for node in nodes])

        terms = {"source": thermal / SOURCE_OHM * abs(row[NODE_SOURCE]) ** 2}
        for name, nodes, admittance in self.elements(blocks, frequency, cex_code, tank_code):
            if name in ("dc block", "pad", "routes", "core"):
                continue
            admittance = np.atleast_2d(admittance)
            if admittance.size == 1:
                vector = transfer(nodes[:1]) - transfer(nodes[1:])
            else:
                vector = transfer(nodes)
            # Twiss: a passive block at one temperature has 2kT(Y + Y^H) of noise current
            correlation = 2 * BOLTZMANN * kelvin * (admittance + admittance.conj().T)
            power = float(np.real(vector @ correlation @ vector.conj()))
            label = "tank" if name in ("tank inductor", "tank bank") else name
            terms[label] = terms.get(label, 0.0) + power

        channel = row[NODE_OUT] - row[NODE_SOURCE_PIN]
        terms["device and cascode"] = blocks.core_noise * abs(channel) ** 2
        induced = row[NODE_GATE] - row[NODE_SOURCE_PIN]
        terms["induced gate noise"] = thermal * GATE_NOISE_S**2 * abs(induced) ** 2
        return terms, kelvin

    def noise_factor_terms(self, cex_code, tank_code, temperature=None):
        """Each term's share of the noise factor, against a 290 K source."""
        terms, kelvin = self.noise_terms(cex_code, tank_code, temperature)
        reference = terms.pop("source") * REFERENCE_TEMPERATURE / kelvin
        return {name: power / reference for name, power in terms.items()}

    def nf_db(self, cex_code, tank_code, temperature=None):
        return 10 * math.log10(1 + sum(self.noise_factor_terms(cex_code, tank_code, temperature).values()))

    # Compression

    def compression_dbm(self, cex_code, tank_code, temperature=None):
        """Input 1 dB compression in dBm available from the 100 ohm source, the lower of the
        device's cubic law at its gate and the output's knee."""
        blocks = self.blocks(temperature)
        impedance = np.linalg.inv(self.matrix(blocks, F0, cex_code, tank_code, True))
        # per volt of source voltage on each side
        gate_source = abs(impedance[NODE_GATE, NODE_SOURCE] - impedance[NODE_SOURCE_PIN, NODE_SOURCE]) / SOURCE_OHM
        output = abs(impedance[NODE_OUT, NODE_SOURCE]) / SOURCE_OHM
        limits = {}
        if blocks.g3 / blocks.g1 < 0:
            limits["device"] = math.sqrt(COMPRESSION_1DB * abs(blocks.g1 / blocks.g3)) / gate_source
        swing = blocks.out_dc - blocks.knee
        if swing <= 0:
            raise ModelError("the output's DC level lies under its knee")
        limits["output"] = swing / output
        # Available power of a differential source of 2 e peak into 100 ohm is e^2/200
        dbm = {name: 10 * math.log10(volts**2 / (4 * SOURCE_OHM) / 1e-3) for name, volts in limits.items()}
        return min(dbm.values()), dbm


def minimum_frequency(frequency, s11_db):
    """Frequency of the least S11, refined by a parabola through |S11|^2 at its neighbours."""
    frequency = np.asarray(frequency, dtype=float)
    power = 10 ** (np.asarray(s11_db, dtype=float) / 10)
    index = int(np.argmin(power))
    if index == 0 or index == frequency.size - 1:
        raise ModelError(f"the S11 minimum lies at the edge of the sweep,"
                         f" {frequency[index] / 1e9:.4f} GHz")
    x = frequency[index - 1:index + 2]
    y = power[index - 1:index + 2]
    a, b, _ = np.polyfit(x - x[1], y, 2)
    if a <= 0:
        return float(x[1])
    return float(x[1] - b / (2 * a))


def checked_temperature(temperature):
    """A temperature in C inside the specification's range, as a float."""
    low, high = TEMPERATURE_RANGE_C
    try:
        value = float(temperature)
    except (TypeError, ValueError):
        raise ModelError(f"temperature {temperature!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"temperature {value} C is not a finite number")
    if not low <= value <= high:
        raise ModelError(f"temperature {value:g} C is outside {low:g} to {high:g} C")
    return value


def checked_code(name, code, count):
    """A trim code as an int; a float equal to a whole number is taken."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} code {code!r} is not a number")
    if not math.isfinite(code) or code != math.floor(code):
        raise ModelError(f"{name} code {code} is not a whole number")
    if not 0 <= code < count:
        raise ModelError(f"{name} code {code:g} is outside 0 to {count - 1}")
    return int(code)


def nominal_other_temperature(temperature):
    """The second block temperature: the end of -40 to 85 C farther from the corner's."""
    temperature = checked_temperature(temperature)
    return -40.0 if abs(temperature + 40) > abs(temperature - 85) else 85.0

