# Datasheet plots of a sign-off run

import argparse
import datetime
import io
import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.ticker import FixedLocator, NullFormatter
from PIL import Image

from lna import figures, measure
from lna.model import BAND_HZ, CEX_CODES, Model, Routes

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:blue"}
SIZE_IN = (6.0, 3.5)
DPI = 100
SIZE_TARGET_KB = 80
PALETTE_COLOURS = 128

S11_RANGE_HZ = (1.9e9, 3.1e9)
BAND_EDGES_HZ = (BAND_HZ[0], BAND_HZ[-1])
S11_LIMIT_DB = -10
TEMPERATURES_C = np.arange(-40.0, 85.0 + 1, 5.0)
TEMPERATURE_AXIS_C = (-45, 90)
TEMPERATURE_TICKS_C = (-40, 0, 40, 80)
STAB_TICKS_GHZ = (0.1, 0.2, 0.5, 1, 2, 5, 10)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class DatasheetError(RuntimeError):
    """A run folder that lacks what a plot needs."""


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


# Run folders

class Run:
    """Sign-off folders, searched in the order given for each bench and corner."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        for folder in self.folders:
            if not folder.is_dir():
                raise DatasheetError(f"run folder {folder} does not exist")
            if not (folder / "spec").is_dir():
                raise DatasheetError(f"{folder} holds no spec folder, so no bench has run there")

    def bench(self, bench, corner):
        for folder in self.folders:
            path = folder / "spec" / bench / corner
            if path.is_dir():
                return path
        names = ", ".join(str(folder) for folder in self.folders)
        raise DatasheetError(f"no {bench} run at {corner} in {names}")

    def file(self, bench, corner, name):
        path = self.bench(bench, corner) / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        return path


def folder_of(bench_path):
    return bench_path.parent.parent.parent


def printed_figures(path):
    """The 'name = number' lines of a bench or post script log."""
    found = {}
    for name, value in FIGURE_LINE.findall(path.read_text(errors="replace")):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def trim_summary(run, corner):
    path = run.file("trim", corner, "trim_summary.json")
    summary = json.loads(path.read_text())
    missing = [key for key in ("temperature_c", "model_codes", "best_codes") if key not in summary]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return summary


# Footer

def git_state():
    def git(*arguments):
        try:
            result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise DatasheetError("git is not installed, so the footer cannot name a commit") from None
        if result.returncode != 0:
            raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    # Name the commit, and mark edits to tracked files
    commit = git("rev-parse", "--short", "HEAD").strip()
    edited = [line for line in git("status", "--porcelain").splitlines()
              if line and not line.startswith("??")]
    return commit + ("+changes" if edited else "")


def run_name_and_date(folder):
    """Configuration name and date from report.json, or the folder's own name and date."""
    report = folder / "report.json"
    if report.is_file():
        name = json.loads(report.read_text()).get("name") or folder.name
        stamp = report.stat().st_mtime
    else:
        # signoff sim --out leaves no report
        name = f"{folder.name} (signoff sim)"
        stamp = folder.stat().st_mtime
    return name, datetime.date.fromtimestamp(stamp).isoformat()


def netlist_source(folder):
    """Which blocks the folder's benches simulated from their layout."""
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise DatasheetError(f"{folder} has no netlists folder, so the source of its figures"
                             f" is unknown")
    extracted = sorted(path.stem for path in netlists.glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    if not extracted:
        return "schematic"
    return f"extracted layout ({', '.join(extracted)})"


def footer(bench_paths, corners, model, commit):
    folders = list(dict.fromkeys(folder_of(path) for path in bench_paths))
    runs = []
    sources = []
    for folder in folders:
        name, date = run_name_and_date(folder)
        runs.append(f"{name} {date}")
        sources.append(netlist_source(folder))
    sources = list(dict.fromkeys(sources))
    if model:
        sources.insert(0, "model")
    return f"{' + '.join(runs)}, {' '.join(corners)}, commit {commit}, {' and '.join(sources)}"


# Figure frame

def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI)
    return figure, np.atleast_1d(axes)


def corner_legend(figure, corners, marker_label):
    """One legend above both panels: a colour for each corner, a line for the model."""
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.3", label="model"),
                Line2D([], [], color="0.3", marker="o", markerfacecolor="none", linestyle="none",
                       label=marker_label)]
    figure.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.935),
                  ncol=len(handles), fontsize=7, frameon=False)


def save(figure, text, path, top=1.0):
    figure.tight_layout(rect=(0, 0.05, 1, top))
    figure.text(0.01, 0.012, text, fontsize=6, color="0.35")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Store a palette image, which cuts the file to about a quarter with no visible change
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS,
                                                       method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    size_kb = path.stat().st_size / 1024
    print(f"datasheet: wrote {path} ({size_kb:.0f} kB)")
    if size_kb > SIZE_TARGET_KB:
        progress(f"{path.name} is over {SIZE_TARGET_KB} kB")


def caption(text):
    print(f"caption: {text}")


# S11 at every C_ex code

def transistor_s11(path):
    data = measure.read_wrdata(path, ["frequency", "vin_p", "vin_n", "iin_p", "iin_n"])
    impedance = (data["vin_p"] - data["vin_n"]) / ((data["iin_p"] - data["iin_n"]) / 2)
    return data["frequency"], measure.s11_db(impedance, figures.DIFFERENTIAL_OHM)


def s11_codes(run, doc, commit):
    corner = "tt"
    folder = run.bench("trim", corner)
    summary = trim_summary(run, corner)
    chosen = summary["best_codes"][0]
    band = figures.sp(folder)

    # Read the sweep of every code and check its span
    sweeps = {}
    for code in range(CEX_CODES):
        frequency, s11 = transistor_s11(run.file("trim", corner, f"trim_s11_code{code}"))
        if frequency[0] > S11_RANGE_HZ[0] * 1.001 or frequency[-1] < S11_RANGE_HZ[1] * 0.999:
            raise DatasheetError(f"trim_s11_code{code} covers {frequency[0] / 1e9:.3g} to"
                                 f" {frequency[-1] / 1e9:.3g} GHz, not 1.9 to 3.1 GHz")
        sweeps[code] = (frequency, s11)
    progress(f"read {CEX_CODES} S11 sweeps from {folder}")

    # Draw
    figure, (axes,) = new_figure()
    axes.axvspan(*(edge / 1e9 for edge in BAND_EDGES_HZ), color="0.88", zorder=0)
    axes.axhline(S11_LIMIT_DB, color="0.3", linestyle="--", linewidth=0.8)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, CEX_CODES))
    for code, (frequency, s11) in sweeps.items():
        label = f"code {code}" + (" (trimmed)" if code == chosen else "")
        axes.plot(frequency / 1e9, s11, color=colours[code], label=label,
                  linewidth=2.2 if code == chosen else 1.0)
    axes.set_xlim(S11_RANGE_HZ[0] / 1e9, S11_RANGE_HZ[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S11 (dB)")
    axes.set_title(f"S11 against C_ex code at {corner}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")

    path = doc / "datasheet_s11_codes.png"
    save(figure, footer([folder], [corner], False, commit), path)
    caption(f"Differential S11 at {corner} for each C_ex code, from the transistor sweeps of the trim"
            f" bench with the tank at its trimmed code. The search picks code {chosen}, whose worst"
            f" point across 2.40 to 2.48 GHz is {band['s11_band_db']:.1f} dB.")
    return path


# Model against temperature

def fit_models(run):
    models = {}
    for corner in CORNERS:
        folder = run.bench("trim", corner)
        summary = trim_summary(run, corner)
        if "routes_f" not in summary:
            raise DatasheetError(f"the trim run at {corner} recorded no route capacitance")
        progress(f"fitting the model to {folder}")
        model = Model.from_folder(folder, Routes(**summary["routes_f"]))

        # Predict the codes at each temperature and use them
        points = []
        for temperature in TEMPERATURES_C:
            cex, tank = model.predict_codes(temperature)
            points.append((cex, tank, model.nf_db(cex, tank, temperature),
                           model.gain_db(cex, tank, temperature)))
        # Keep the model's own codes and figures at each temperature
        models[corner] = {"folder": folder, "summary": summary, "model": model,
                          "curves": np.array(points, dtype=float),
                          "figures": printed_figures(run.file("trim", corner, "command.log"))}
    return models


def block_temperatures(models):
    spans = []
    for corner, entry in models.items():
        model = entry["model"]
        low, high = sorted((model.first.temperature, model.second.temperature))
        spans.append(f"{corner} {low:g} to {high:g} C")
    return ", ".join(spans)


def transistor_figure(entry, name, corner):
    if name not in entry["figures"]:
        raise DatasheetError(f"the trim bench at {corner} printed no {name}")
    return entry["figures"][name]


def temperature_axis(axes):
    axes.set_xlabel("temperature (C)")
    axes.set_xlim(*TEMPERATURE_AXIS_C)
    axes.set_xticks(TEMPERATURE_TICKS_C)
    axes.grid(alpha=0.3)


def temperature(models, doc, commit):
    figure, (nf_axes, gain_axes) = new_figure(2)
    for corner, entry in models.items():
        curves = entry["curves"]
        colour = COLOURS[corner]
        at = entry["summary"]["temperature_c"]
        nf_axes.plot(TEMPERATURES_C, curves[:, 2], color=colour)
        gain_axes.plot(TEMPERATURES_C, curves[:, 3], color=colour)
        nf_axes.plot(at, transistor_figure(entry, "transistor_nf_db", corner), "o", color=colour,
                     markerfacecolor="none")
        gain_axes.plot(at, transistor_figure(entry, "transistor_gain_db", corner), "o", color=colour,
                       markerfacecolor="none")
    for axes, label in ((nf_axes, "noise figure at 2.44 GHz (dB)"),
                        (gain_axes, "voltage gain at 2.44 GHz (dB)")):
        temperature_axis(axes)
        axes.set_ylabel(label)
    figure.suptitle("Noise figure and gain at the model's own codes", fontsize=10)
    corner_legend(figure, models, "transistors")

    path = doc / "datasheet_temperature.png"
    paths = [entry["folder"] for entry in models.values()]
    save(figure, footer(paths, list(models), True, commit), path, top=0.9)
    nf = np.concatenate([entry["curves"][:, 2] for entry in models.values()])
    gain = np.concatenate([entry["curves"][:, 3] for entry in models.values()])
    caption(f"Noise figure (290 K source) and voltage gain at 2.44 GHz from -40 to 85 C, from the"
            f" model fitted to each corner's blocks, at the codes that the model predicts at each"
            f" temperature. Circles are the transistor figures at each corner's own temperature."
            f" Over the range the model gives {nf.min():.2f} to {nf.max():.2f} dB of noise figure and"
            f" {gain.min():.1f} to {gain.max():.1f} dB of gain. The blocks were simulated at"
            f" {block_temperatures(models)}, and the model extrapolates linearly beyond them.")
    return path


def codes(models, doc, commit):
    figure, (cex_axes, tank_axes) = new_figure(2)
    offsets = dict(zip(models, np.linspace(-0.06, 0.06, len(models))))
    for corner, entry in models.items():
        curves = entry["curves"]
        colour = COLOURS[corner]
        at = entry["summary"]["temperature_c"]
        best = entry["summary"]["best_codes"]

        # Offset the lines slightly so that equal codes stay visible
        for axes, column in ((cex_axes, 0), (tank_axes, 1)):
            axes.step(TEMPERATURES_C, curves[:, column] + offsets[corner], where="mid", color=colour)
            axes.plot(at, best[column], "o", color=colour, markersize=8, markerfacecolor="none")
    cex_axes.set_ylim(-0.5, CEX_CODES - 0.5)
    cex_axes.set_yticks(range(CEX_CODES))
    cex_axes.set_ylabel("C_ex code")
    tank_axes.set_ylim(-0.5, 3.5)
    tank_axes.set_yticks(range(4))
    tank_axes.set_ylabel("tank code")
    for axes in (cex_axes, tank_axes):
        temperature_axis(axes)
    figure.suptitle("Trim codes against temperature", fontsize=10)
    corner_legend(figure, models, "transistor search")

    path = doc / "datasheet_codes.png"
    paths = [entry["folder"] for entry in models.values()]
    save(figure, footer(paths, list(models), True, commit), path, top=0.9)
    agree = all(list(entry["summary"]["model_codes"]) == list(entry["summary"]["best_codes"])
                for entry in models.values())
    points = ", ".join(f"{corner} {entry['summary']['best_codes'][0]} and"
                       f" {entry['summary']['best_codes'][1]}" for corner, entry in models.items())
    moving = [corner for corner, entry in models.items()
              if len({tuple(row) for row in entry["curves"][:, :2]}) > 1]
    if moving:
        spread = f"The predicted codes change with temperature for {', '.join(moving)}."
    else:
        spread = "The model keeps one pair of codes for each corner across the whole range."
    caption(f"C_ex and tank codes that the model predicts from -40 to 85 C for each corner's"
            f" process, supply and reference, with the lines offset slightly to stay apart. {spread}"
            f" Circles are the codes of the transistor search at each corner's own temperature"
            f" ({points}), which the model"
            f" {'matches at every corner' if agree else 'misses at one corner or more'}.")
    return path


# Stability

def stability(run, doc, commit):
    figure, (mu_axes, ratio_axes) = new_figure(2)
    paths = []
    least = {}
    for corner in CORNERS:
        path = run.file("stab", corner, "stab_sparams.txt")
        paths.append(path.parent)
        frequency, s = measure.read_sparameters(path, 4)
        inside = ((frequency >= figures.STAB_START_HZ * (1 - figures.TOLERANCE))
                  & (frequency <= figures.STAB_STOP_HZ * (1 + figures.TOLERANCE)))
        if not np.any(inside) or frequency[0] > figures.STAB_START_HZ * (1 + figures.TOLERANCE) \
                or frequency[-1] < figures.STAB_STOP_HZ * (1 - figures.TOLERANCE):
            raise DatasheetError(f"{path} does not cover 0.1 to 10 GHz")
        frequency, s = frequency[inside], s[inside]
        progress(f"read {frequency.size} points from {path}")

        # Convert to mixed mode and draw each mode
        differential, common = measure.mixed_mode(s)
        for mode, network, style in (("dm", differential, "-"), ("cm", common, "--")):
            mu = measure.mu(network)
            ratio = measure.feedback_ratio(network)
            least[(corner, mode)] = float(np.min(mu))
            mu_axes.plot(frequency / 1e9, mu, color=COLOURS[corner], linestyle=style, linewidth=1)
            # An infinite ratio (mu under 1) is left as a gap on the log axis, and mu shows it.
            ratio_axes.plot(frequency / 1e9, np.where(np.isfinite(ratio), ratio, np.nan),
                            color=COLOURS[corner], linestyle=style, linewidth=1)

    mu_axes.axhline(1.0, color="0.3", linestyle=":", linewidth=0.8)
    ratio_axes.axhline(1.0, color="0.3", linestyle=":", linewidth=0.8)
    mu_axes.set_ylabel("stability factor mu")
    ratio_axes.set_ylabel("feedback ratio")
    ratio_axes.set_yscale("log")
    for axes in (mu_axes, ratio_axes):
        axes.set_xscale("log")
        axes.set_xlim(figures.STAB_START_HZ / 1e9, figures.STAB_STOP_HZ / 1e9)
        axes.xaxis.set_major_locator(FixedLocator(STAB_TICKS_GHZ))
        axes.xaxis.set_major_formatter(lambda value, _: f"{value:g}")
        axes.xaxis.set_minor_formatter(NullFormatter())
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3, which="both")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", linestyle="-", label="differential"),
                Line2D([], [], color="0.3", linestyle="--", label="common mode")]
    ratio_axes.legend(handles=handles, fontsize=6, loc="lower right")
    figure.suptitle("Stability from 0.1 to 10 GHz", fontsize=10)

    path = doc / "datasheet_stability.png"
    save(figure, footer(paths, CORNERS, False, commit), path)
    worst = {mode: min((value, corner) for (corner, which), value in least.items() if which == mode)
             for mode in ("dm", "cm")}
    caption(f"Stability factor mu and feedback ratio of the amplifier from 0.1 to 10 GHz in"
            f" differential mode (100 ohm) and common mode (25 ohm), at {', '.join(CORNERS)}."
            f" The least mu is {worst['dm'][0]:.4f} in differential mode ({worst['dm'][1]}) and {worst['cm'][0]:.3f}"
            f" in common mode ({worst['cm'][1]}).")
    return path


# Compression

def compression_sweep(folder):
    """Input power, source and output amplitude of each level, read as figures.p1db reads them."""
    rows = []
    for dbm, path in figures.p1db_levels(folder):
        data = measure.read_wrdata(path, ["time", "vsrc", "vout_p", "vout_n"])
        time = data["time"]
        if time[-1] - time[0] < figures.P1DB_WINDOW_S:
            raise DatasheetError(f"{path} is shorter than {figures.P1DB_WINDOW_S * 1e9:g} ns")
        window = time >= time[-1] - figures.P1DB_WINDOW_S * (1 + 1e-9)
        time = time[window]
        source = measure.tone_amplitude(time, data["vsrc"][window], figures.F0)
        expected = 2 * figures.drive_amplitude(dbm)
        if abs(source / expected - 1) > 0.01:
            raise DatasheetError(f"{path} has a {source * 1e3:.4g} mV source tone, not the"
                                 f" {expected * 1e3:.4g} mV of {dbm:g} dBm")
        output = measure.tone_amplitude(time, (data["vout_p"] - data["vout_n"])[window], figures.F0)
        rows.append((dbm, source, output))
    return np.array(rows)


def compression(run, doc, commit):
    corner = "tt"
    folder = run.bench("p1db", corner)
    sweep = compression_sweep(folder)
    power, source, output = sweep.T
    progress(f"read {power.size} levels from {folder}")
    point = measure.compression_point(power, gain_db=20 * np.log10(output / source))

    # Draw a small-signal line through the lowest level
    output_dbv = 20 * np.log10(output)
    line = output_dbv[0] + (power - power[0])
    marked = output_dbv[0] + (point - power[0]) - 1

    figure, (axes,) = new_figure()
    axes.plot(power, line, color="0.5", linestyle="--", linewidth=1, label="small-signal line")
    axes.plot(power, output_dbv, "o-", color=COLOURS[corner], markersize=3, linewidth=1.2,
              label=f"transient, {corner}")
    axes.plot(point, marked, "s", color="black", markersize=6, markerfacecolor="none")
    axes.annotate(f"input P1dB {point:.1f} dBm", (point, marked), xytext=(10, -18),
                  textcoords="offset points", fontsize=8,
                  arrowprops={"arrowstyle": "-", "color": "0.3", "linewidth": 0.8})
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("differential output at 2.44 GHz (dBV peak)")
    axes.set_title(f"Compression at {corner}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")

    path = doc / "datasheet_compression.png"
    save(figure, footer([folder], [corner], False, commit), path)
    gain = 20 * np.log10(output[0] / source[0])
    caption(f"Differential output amplitude at 2.44 GHz into the mixer load against the available"
            f" input power, from the transient sweep at {corner} with the trimmed codes. The gain"
            f" against the source's open-circuit voltage is {gain:.1f} dB at {power[0]:g} dBm, and"
            f" it falls by 1 dB at an input of {point:.1f} dBm.")
    return path


# Command line

PLOTS = ("s11_codes", "temperature", "codes", "stability", "compression")
NEEDS = {
    "s11_codes": [("trim", "tt", name) for name in ["trim_summary.json", "sp_band.txt"]
                  + [f"trim_s11_code{code}" for code in range(CEX_CODES)]],
    "temperature": [("trim", corner, name) for corner in CORNERS
                    for name in ("trim_summary.json", "command.log")],
    "codes": [("trim", corner, "trim_summary.json") for corner in CORNERS],
    "stability": [("stab", corner, "stab_sparams.txt") for corner in CORNERS],
    "compression": [("p1db", "tt", None)],
}


def check_inputs(run, wanted):
    """Find every folder and file that the plots need before any is drawn."""
    for name in wanted:
        for bench, corner, file in NEEDS[name]:
            if file is None:
                run.bench(bench, corner)
            else:
                run.file(bench, corner, file)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.datasheet")
    parser.add_argument("places", nargs="+", metavar="FOLDER",
                        help="sign-off run folders, searched in order, then the output folder")
    parser.add_argument("--only", action="append", choices=PLOTS,
                        help="draw this plot alone (may be repeated)")
    options = parser.parse_args(arguments)
    if len(options.places) < 2:
        parser.error("give one run folder or more, then the output folder")
    wanted = options.only or list(PLOTS)
    doc = Path(options.places[-1])

    try:
        run = Run(options.places[:-1])
        commit = git_state()
        check_inputs(run, wanted)

        # Fit the models before drawing, so that bad block data stops the run before any plot
        models = fit_models(run) if {"temperature", "codes"} & set(wanted) else None
        for name in PLOTS:
            if name not in wanted:
                continue
            if name == "s11_codes":
                s11_codes(run, doc, commit)
            elif name == "temperature":
                temperature(models, doc, commit)
            elif name == "codes":
                codes(models, doc, commit)
            elif name == "stability":
                stability(run, doc, commit)
            else:
                compression(run, doc, commit)
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        progress(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
