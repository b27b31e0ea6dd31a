"""Crossing corners of the specification's ranges."""

import argparse
import dataclasses
import datetime
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

from lna.corners import read_configuration

CONFIGURATION = "crossings/lna.toml"
REFERENCE = "signoff/lna.toml"
BENCHES = ("sp", "tran", "stress", "noise", "startup", "power_down")
OUT = "build/crossings"
DOCUMENT = "doc/crossings.rst"
WIDTH = 96

# Two ngspice runs at a time at most, because the machine is shared
CORES = 2

FIGURE_LIST = re.compile(r"\w+=\S+(?:, \w+=\S+)*")
VERDICT = re.compile(r"row (\w[\w.+-]*), (met|missed|measured|not measured)( on the schematic)?: (.*)")


def progress(text):
    print(f"crossings: {text}", flush=True)


@dataclasses.dataclass
class Run:
    """What one signoff sim at one corner printed, bench by bench and row by row."""

    corner: str
    figures: dict = dataclasses.field(default_factory=dict)
    faults: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    printed: dict = dataclasses.field(default_factory=dict)
    netlists: str = ""
    exit_code: int = 0


@dataclasses.dataclass
class Entry:
    """One row at one corner, as the table shows it."""

    corner: str
    row: str
    figure: str
    value: float
    unit: str
    limit: str
    result: str
    note: str = ""
    finding: bool = False
    broken: bool = False


def own_corners(path):
    """The corners that a configuration declares itself, not those of its included files."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{path} declares no corner of its own")
    return corners


def rows_for(configuration, benches):
    """The rows that judge a figure of these benches at a single corner."""
    rows = []
    for row in configuration.get("spec", []):
        bench, _, name = row.get("figure", "").rpartition(".")
        if bench in benches and name and not row.get("samples"):
            rows.append(row)
    return rows


def parse_number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_output(text, corner, benches):
    """Figures, bench faults and row verdicts from what signoff sim printed at one corner."""
    run = Run(corner)
    for line in text.splitlines():
        line = line.strip()

        # Bench lines: "BENCH CORNER: name=value, ..." or the bench's fault
        for bench in benches:
            prefix = f"{bench} {corner}: "
            if line.startswith(prefix):
                body = line[len(prefix):]
                if FIGURE_LIST.fullmatch(body):
                    run.printed[bench] = dict(pair.split("=", 1) for pair in body.split(", "))
                    run.figures[bench] = {name: parse_number(word)
                                          for name, word in run.printed[bench].items()}
                else:
                    run.faults[bench] = body

        # Row lines: "row NAME, met on the schematic: ..."
        match = VERDICT.fullmatch(line)
        if match:
            run.verdicts[match[1]] = (match[2], bool(match[3]), match[4])

        if line.startswith("Not a sign-off. "):
            run.netlists = line[len("Not a sign-off. "):].split(";")[0]

    # Name each bench that printed nothing
    for bench in benches:
        if bench not in run.figures and bench not in run.faults:
            run.faults[bench] = "signoff printed no line for this bench"
    return run


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}{unit}")
    return ", ".join(bounds) or "none"


def evaluate(run, rows):
    """Each row at the run's corner, with signoff's own verdict."""
    entries = []
    for row in rows:
        bench, _, name = row["figure"].rpartition(".")
        entry = Entry(run.corner, row["name"], row["figure"], None, row.get("unit", ""),
                      limit_text(row), "missed")
        binding = not row.get("stretch") and run.corner in row.get("corners", [run.corner])

        # Check the bench, the figure and the verdict in turn
        figures = run.figures.get(bench, {})
        verdict = run.verdicts.get(row["name"])
        if bench in run.faults:
            entry.result, entry.note, entry.broken = "failed", f"bench {bench} failed: {run.faults[bench]}", True
        elif name not in figures:
            entry.note, entry.broken = f"{bench} printed no {name}", True
        elif figures[name] is None:
            entry.note, entry.broken = f"{bench} printed {name} as no number", True
        elif verdict is None:
            entry.value = figures[name]
            entry.note, entry.broken = "signoff printed no verdict for this row", True
        else:
            entry.value = figures[name]
            entry.result = verdict[0]
            if verdict[0] not in ("met", "missed"):
                entry.result, entry.note, entry.broken = "missed", f"signoff: {verdict[2]}", True

        # Mark rows that gate nothing here
        if row.get("stretch"):
            entry.result += " (stretch)"
        elif not binding:
            entry.result += f" (binds at {', '.join(row['corners'])} only)"
        entry.finding = entry.broken or (binding and entry.result != "met")
        entries.append(entry)

    # A failed sim with nothing missed is a crash too
    # signoff sim also exits 1 on a row that binds elsewhere, since --corner replaces each row's corners.
    explained = any(entry.broken or entry.result.split()[0] != "met" and "(stretch)" not in entry.result
                    for entry in entries)
    if run.exit_code not in (0, 1) or run.exit_code == 1 and not explained:
        entries.append(Entry(run.corner, "signoff sim", "", None, "", "exit 0", "failed",
                             f"signoff sim exited with {run.exit_code}", True, True))
    return entries


def unjudged_figures(runs, rows):
    """Figures that the benches printed and that no row judges, corner by corner."""
    judged = {row["figure"] for row in rows}
    table = {}
    for run in runs:
        for bench, figures in run.figures.items():
            for name, value in figures.items():
                if f"{bench}.{name}" not in judged:
                    # A range over a bench's runs ("a..b") is shown as printed
                    shown = run.printed[bench][name] if value is None else value
                    table.setdefault(f"{bench}.{name}", {})[run.corner] = shown
    return table


def format_value(value):
    if isinstance(value, str):
        return value
    return "none" if value is None else f"{value:.5g}"


def simple_table(header, lines):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(cells) for cells in lines), rule])


def corner_table(corners):
    lines = []
    for corner in corners:
        parameters = corner.get("params", {})
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      corner.get("res", "typical"), corner.get("cap", "typical"),
                      ", ".join(f"{name} = {value:g}" for name, value in parameters.items()) or "none"])
    return simple_table(["Corner", "Process", "vdd (V)", "temp (C)", "res", "cap", "Parameters"], lines)


def paragraph(text):
    return textwrap.fill(text, WIDTH, break_on_hyphens=False, break_long_words=False)


def write_rst(path, corners, entries, unjudged, runs, made, left_out=()):
    """Write the crossings report."""
    findings = [entry for entry in entries if entry.finding]
    netlists = sorted({run.netlists for run in runs if run.netlists}) or ["not reported by signoff"]
    left = f" ({', '.join(left_out)})" if left_out else ""
    text = [
        "Crossing corners", "================", "",
        paragraph("The sign-off corners hold each range of the specification at its locked extremes."
                  " The crossings below combine those ranges in the other ways that the specification"
                  " allows: slow and cold, fast and hot at either supply end, the skewed processes, and"
                  " the resistor and MIM extremes against the transistor extremes. The configuration"
                  " ``crossings/lna.toml`` includes ``signoff/lna.toml`` whole, so its benches, cells,"
                  " layout keys and rows are exactly those of sign-off, and it adds only these corners."),
        "", corner_table(corners), "",
        paragraph("The reference current sits at the end of its tolerance that pushes each transistor"
                  " extreme further: low with slow devices, where gm, gain and noise suffer, and high"
                  " with fast ones, where current, swing and the replica's drop are largest. The skewed"
                  " processes take the nominal reference at 27 C and the low end at 85 C and 1.62 V,"
                  " as ss_hot does."),
        "",
        "Running the crossings", "---------------------", "",
        paragraph("You run every crossing with ``make crossings``, which calls ``python3 -m"
                  " lna.crossings``. It runs one ``signoff sim`` at a time, each with at most two"
                  " simulations, keeps its output and run folder under ``build/crossings`` and rewrites"
                  " this file. The verdict of each row is the one that ``signoff sim`` printed. A bench"
                  " that failed, a figure that is missing and a row without a verdict are shown as"
                  " failed or missed and make the command exit non-zero. A missed row alone is a"
                  " finding and leaves the exit status at zero."),
        "",
        paragraph(f"The benches run are {', '.join(BENCHES)}. Mismatch rows are left out (``--samples"
                  f" 0``), and so are the rows of other benches{left}. A row that binds at fewer"
                  " corners, or a stretch row, is shown with its value and gates nothing here."),
        "",
        "Results", "-------", "",
        paragraph(f"These results come from ``{made['command']}``, run on {made['date']} at commit"
                  f" {made['commit']}. For each corner it ran ``{made['per_corner']}``. The netlists, as"
                  f" ``signoff sim`` reports them: {'; '.join(netlists)}."),
        "",
        simple_table(["Corner", "Row", "Figure", "Value", "Limit", "Result"],
                     [[entry.corner, entry.row, entry.figure, format_value(entry.value),
                       entry.limit, entry.result] for entry in entries]),
        ""]

    # List the findings
    text += ["Findings", "--------", ""]
    if findings:
        text += ["These rows were missed or could not be judged:", ""]
        for entry in findings:
            detail = f", {entry.note}" if entry.note else ""
            text.append(textwrap.fill(
                f"- {entry.row} at {entry.corner}: {entry.result}, {format_value(entry.value)}"
                f"{' ' + entry.unit if entry.unit and entry.value is not None else ''}"
                f" against {entry.limit}{detail}.", WIDTH, subsequent_indent="  ",
                break_on_hyphens=False, break_long_words=False))
    else:
        text.append("Every binding row was met at every crossing.")
    text.append("")

    # Show the figures that no row judges
    if unjudged:
        names = [run.corner for run in runs]
        text += ["Figures without a row", "---------------------", "",
                 paragraph("The benches also print these figures, which no row judges. They are"
                           " shown for reference."),
                 "",
                 simple_table(["Figure", *names],
                              [[figure, *(format_value(values[name]) if name in values else "-"
                                          for name in names)]
                               for figure, values in sorted(unjudged.items())]),
                 ""]
    Path(path).write_text("\n".join(text))


def commit_of(root):
    """The short commit, and whether the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                          text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                             text=True, check=True).stdout.strip()
    return f"{head} with uncommitted changes" if changes else head


def simulate(signoff, corner, benches):
    """Run signoff sim at one corner and keep what it printed."""
    out = Path(OUT) / corner
    command = [signoff, "sim", CONFIGURATION, *benches, "--corner", corner, "--samples", "0",
               "-j", str(CORES), "--out", str(out)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
        exit_code, printed = result.returncode, result.stdout + result.stderr
    except OSError as error:
        exit_code, printed = 127, f"{command[0]}: {error}"
    Path(OUT).mkdir(parents=True, exist_ok=True)
    (Path(OUT) / f"{corner}.log").write_text(printed)
    run = parse_output(printed, corner, benches)
    run.exit_code = exit_code
    return run


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m lna.crossings")
    parser.add_argument("--corner", action="append", help="only this crossing corner (repeatable)")
    options = parser.parse_args(arguments)
    signoff = os.environ.get("SIGNOFF", "signoff")

    # Read the crossing corners and the sign-off rows
    try:
        corners = own_corners(CONFIGURATION)
        configuration = read_configuration(REFERENCE)
        rows = rows_for(configuration, BENCHES)
        left_out = [row["name"] for row in configuration.get("spec", []) if row not in rows]
        made = {"date": datetime.date.today().isoformat(), "commit": commit_of("."),
                "command": "python3 -m lna.crossings",
                "per_corner": f"signoff sim {CONFIGURATION} {' '.join(BENCHES)} --corner CORNER"
                              f" --samples 0 -j {CORES} --out {OUT}/CORNER"}
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
        progress(f"failed: {error!r}")
        return 1
    if options.corner:
        unknown = set(options.corner) - {corner["name"] for corner in corners}
        if unknown:
            progress(f"no crossing corner {', '.join(sorted(unknown))} in {CONFIGURATION}")
            return 1
        corners = [corner for corner in corners if corner["name"] in options.corner]
        made["command"] += "".join(f" --corner {name}" for name in options.corner)
    progress(f"{len(corners)} corners, {len(rows)} rows of {REFERENCE} on {', '.join(BENCHES)}")

    # Run each corner in turn
    runs, entries = [], []
    for corner in corners:
        progress(f"{corner['name']}: running")
        run = simulate(signoff, corner["name"], BENCHES)
        runs.append(run)
        found = evaluate(run, rows)
        entries += found
        for entry in found:
            progress(f"{corner['name']}: {entry.row} {format_value(entry.value)} {entry.unit}"
                     f" ({entry.limit}) {entry.result}{', ' + entry.note if entry.note else ''}")

    # Write the report
    write_rst(DOCUMENT, corners, entries, unjudged_figures(runs, rows), runs, made, left_out)
    findings = [entry for entry in entries if entry.finding]
    broken = [entry for entry in entries if entry.broken]
    progress(f"wrote {DOCUMENT}: {len(entries)} entries, {len(findings)} findings, {len(broken)} not judged")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
