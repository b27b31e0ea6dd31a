"""Trim bench: the model's codes against the transistors'."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna import figures, measure
from lna.model import CEX_CODES, Model, ModelError, minimum_frequency, nominal_other_temperature
from lna.routes import HALF_CIRCUIT_NETS, MACRO, RouteError, macro_routes

ROOT = Path(__file__).resolve().parent.parent
NGSPICE_TIMEOUT_S = 600
CODE_LINE = re.compile(r"^(cex_code|tank_code|cex_code_at_end) = (-?\d+)\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b.*$", re.MULTILINE)
HELD_CODES = ("cex_code", "tank_code")
HELD_PARAM = re.compile(r"^\s*\.param\b.*?\b(cex_code|tank_code)\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)


class TrimError(RuntimeError):
    """A simulation of the trim bench that failed or left no result."""


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set; run through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise TrimError(f"{name} names no file: {os.environ[name]}")
    refuse_held_codes(Path(os.environ["SIGNOFF_HEADER"]))
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise TrimError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    return Path(os.environ["SIGNOFF_DIR"]), temperature


def refuse_held_codes(header):
    """Stop on a code held with --at, because this bench compares the model's codes with the search's."""
    held = [f"{name}={os.environ[f'SIGNOFF_{name.upper()}']}" for name in HELD_CODES
            if os.environ.get(f"SIGNOFF_{name.upper()}")]
    held += [f"{name}={value}" for name, value in HELD_PARAM.findall(header.read_text())]
    if held:
        raise TrimError(f"held {', '.join(dict.fromkeys(held))}: the trim bench compares the model's"
                        " codes with the code search, so it runs with no held code")


def write_deck(path, title, includes, lines=()):
    text = [f"* {title}"]
    text += [f".include {Path(include).resolve()}" for include in includes]
    text += list(lines)
    text.append(".end")
    path.write_text("\n".join(text) + "\n")


def run_ngspice(folder, deck, outputs):
    """Run one deck in batch mode; fail on an error line, a bad exit or a missing output."""
    log = folder / (deck.stem + ".log")
    progress(f"running {deck.name}")
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise TrimError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise TrimError(f"{deck.name} ran past {NGSPICE_TIMEOUT_S} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise TrimError(f"{deck.name} exited with {result.returncode}; see {log}")
    error = ERROR_LINE.search(text)
    if error:
        raise TrimError(f"{deck.name} reported an error ({error.group(0).strip()}); see {log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise TrimError(f"{deck.name} wrote no {', '.join(missing)}; see {log}")
    return text


def simulate_blocks(folder, header, netlist, temperature):
    other = nominal_other_temperature(temperature)
    progress(f"block runs at {temperature:g} and {other:g} C")
    temperatures = [f".csparam model_temp = {temperature:g}", f".csparam other_temp = {other:g}"]
    for name in ("blocks", "curves"):
        deck = folder / f"model_{name}.sp"
        write_deck(deck, f"poplna model {name}", [header, netlist, ROOT / "benches/mixer_load.spice"],
                   temperatures + [f".include {ROOT / 'benches' / f'model_{name}.spice'}"])
        files = {"blocks": ("op", "core", "passive", "noise"), "curves": ("gate_sweep", "out_sweep")}[name]
        run_ngspice(folder, deck, [f"blocks_{kind}_t{index}" for kind in files for index in (0, 1)])


def simulate_amplifier(folder, header, netlist):
    deck = folder / "trim_amplifier.sp"
    write_deck(deck, "poplna trim sweep", [header, netlist, ROOT / "cells/ind_q.spice",
                                           ROOT / "cells/lna.spice", ROOT / "benches/board.spice",
                                           ROOT / "benches/mixer_load.spice",
                                           ROOT / "benches/trim_amplifier.spice"])
    outputs = [f"trim_s11_code{code}" for code in range(CEX_CODES)] + ["sp_band.txt", "noise_spot.txt",
                                                                        "noise_terms.raw"]
    text = run_ngspice(folder, deck, outputs)
    codes = {}
    for name, value in CODE_LINE.findall(text):
        codes[name] = int(value)
    if set(codes) != {"cex_code", "tank_code", "cex_code_at_end"}:
        raise TrimError(f"the code search printed {sorted(codes)}, not both codes and the end flag")
    return codes


def transistor_minimum(folder, code):
    data = measure.read_wrdata(folder / f"trim_s11_code{code}", ["frequency", "vin_p", "vin_n", "iin_p", "iin_n"])
    impedance = (data["vin_p"] - data["vin_n"]) / ((data["iin_p"] - data["iin_n"]) / 2)
    return minimum_frequency(data["frequency"], measure.s11_db(impedance, figures.DIFFERENTIAL_OHM))


def routes_of(netlist):
    """The macro's route capacitances, with both sides of each node in the progress."""
    found = macro_routes(netlist)
    if not found.flat:
        progress(f"{MACRO} in the netlist is a schematic, so its routes are its own capacitors (none)")
    for node, pair in HALF_CIRCUIT_NETS.items():
        sides = []
        for net in pair:
            text = f"{net} {1e15 * found.nets[net]:.2f} fF"
            if found.flat:
                text += f" after the leaves' own {1e15 * found.leaves[net]:.2f} fF"
            sides.append(text)
        progress(f"{node} route: {', '.join(sides)}")
    return found


def trim(folder, temperature):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Take the routes from the macro
    found = routes_of(netlist)
    routes = found.half_circuit()

    # Fit the model and predict
    simulate_blocks(folder, header, netlist, temperature)
    model = Model.from_folder(folder, routes)
    cex, tank = model.predict_codes(temperature)
    progress(f"model predicts C_ex code {cex} and tank code {tank}")

    # Sweep the transistors
    codes = simulate_amplifier(folder, header, netlist)
    progress(f"transistors trim to C_ex code {codes['cex_code']} and tank code {codes['tank_code']}")

    # S11 minimum at every C_ex code
    errors = {}
    minima = {}
    for code in range(CEX_CODES):
        measured = transistor_minimum(folder, code)
        predicted = model.s11_minimum(code, tank, temperature)
        minima[code] = {"model_hz": predicted, "transistor_hz": measured}
        errors[code] = 100 * abs(predicted / measured - 1)
        progress(f"code {code}: S11 minimum {predicted / 1e9:.4f} GHz model,"
                 f" {measured / 1e9:.4f} GHz transistors ({errors[code]:.2f}%)")
    worst_code = max(errors, key=errors.get)

    # Gain and noise at the best codes
    band = figures.sp(folder)
    noise = figures.noise(folder, terms=True)
    best_cex, best_tank = codes["cex_code"], codes["tank_code"]
    model_gain = model.gain_db(best_cex, best_tank, temperature)
    model_nf = model.nf_db(best_cex, best_tank, temperature)
    model_s11 = float(np.max(model.s11_db(np.linspace(2.40e9, 2.48e9, 81), best_cex, best_tank, temperature)))
    model_p1db, _ = model.compression_dbm(best_cex, best_tank, temperature)
    blocks = model.blocks(temperature)

    summary = {"corner": os.environ.get("SIGNOFF_CORNER"), "temperature_c": temperature,
               "model_codes": [cex, tank], "best_codes": [best_cex, best_tank],
               "routes_f": {"gate": routes.gate, "source": routes.source, "out": routes.out},
               "macro_nets_f": found.nets, "macro_flat": found.flat,
               "s11_minima": minima,
               "noise_factor_terms": model.noise_factor_terms(best_cex, best_tank, temperature)}
    (folder / "trim_summary.json").write_text(json.dumps(summary, indent=1) + "\n")

    return {
        "cex_code_error_lsb": abs(cex - best_cex),
        "tank_code_error_lsb": abs(tank - best_tank),
        "s11_fmin_error_pct": errors[worst_code],
        "s11_fmin_worst_code": worst_code,
        "model_cex_code": cex,
        "model_tank_code": tank,
        "best_cex_code": best_cex,
        "best_tank_code": best_tank,
        "best_cex_code_at_end": codes["cex_code_at_end"],
        "model_s11_fmin_ghz": minima[best_cex]["model_hz"] / 1e9,
        "transistor_s11_fmin_ghz": minima[best_cex]["transistor_hz"] / 1e9,
        "model_s11_band_db": model_s11,
        "transistor_s11_band_db": band["s11_band_db"],
        "model_gain_db": model_gain,
        "transistor_gain_db": band["gain_db"],
        "model_nf_db": model_nf,
        "transistor_nf_db": noise["nf_db"],
        "transistor_noise_nonfinite_terms": noise["noise_nonfinite_terms"],
        "model_ip1db_dbm": model_p1db,
        "model_fit_error_ms": 1e3 * blocks.fit_error,
        "route_gate_ff": 1e15 * routes.gate,
        "route_source_ff": 1e15 * routes.source,
        "route_out_ff": 1e15 * routes.out,
        **{f"route_{net}_ff": 1e15 * value for net, value in found.nets.items()},
        "route_macro_flat": int(found.flat),
    }


def main():
    try:
        folder, temperature = environment()
        results = trim(folder, temperature)
    except (TrimError, ModelError, RouteError, OSError, ValueError, KeyError) as error:
        progress(f"failed: {error}")
        return 1
    figures.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
