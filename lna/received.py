"""Received level against the C_ex code."""

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from lna.crossings import commit_of

CONFIGURATION = "signoff/lna.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
CEX_CODES = range(8)
OUT = "build/received"
DOCUMENT = "doc/received_level.rst"
CORES = 2
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class ReceivedError(RuntimeError):
    """A run that left no figure for the table."""


def progress(text):
    print(f"received: {text}", file=sys.stderr, flush=True)


def command_for(signoff, corner):
    codes = ",".join(str(code) for code in CEX_CODES)
    return [signoff, "sim", CONFIGURATION, "sp", "--corner", corner, "--at", f"cex_code={codes}",
            "--samples", "0", "-j", str(CORES), "--out", f"{OUT}/{corner}"]


def figures_in(path):
    if not path.is_file():
        raise ReceivedError(f"no {path}")
    return {name: value for name, value in FIGURE_LINE.findall(path.read_text())}


def number(figures, name, path):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        raise ReceivedError(f"{path} gives no number for {name}") from None


def read_corner(folder, corner):
    """Worst S11 from the rows' values.csv, the received level from each point's post log and
    the codes from its run log, for every C_ex code."""
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise ReceivedError(f"no {values}")
    with values.open(newline="") as stream:
        s11 = {row["where"]: float(row["value"]) for row in csv.DictReader(stream) if row["row"] == "s11"}

    table = {}
    for code in CEX_CODES:
        where = f"{corner} cex_code={code:.1f}"
        point = folder / "spec" / "sp" / where.replace(" ", "_").replace("=", "_")
        if where not in s11:
            raise ReceivedError(f"{values} has no s11 value at {where}")
        post, log = point / "post.log", point / "run.log"
        posted, searched = figures_in(post), figures_in(log)
        ran = number(searched, "cex_code", log)
        if ran != code:
            raise ReceivedError(f"{log} ran at C_ex code {ran:g}, not the held {code}")
        band = number(posted, "s11_band_db", post)
        if abs(band - s11[where]) > 1e-3:
            raise ReceivedError(f"{post} gives S11 {band} dB, {values} {s11[where]} dB")
        table[code] = {"received_db": number(posted, "received_db", post), "s11_db": s11[where],
                       "tank_code": int(number(searched, "tank_code", log))}
    return table


def simulate(signoff, corner):
    command = command_for(signoff, corner)
    progress(" ".join(command))
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ReceivedError(f"{command[0]}: {error}") from None
    seconds = time.monotonic() - start
    Path(OUT).mkdir(parents=True, exist_ok=True)
    (Path(OUT) / f"{corner}.log").write_text(result.stdout + result.stderr)

    # A missed S11 row at the end codes exits 1, so only a worse exit or an error line stops here
    if result.returncode not in (0, 1) or "SIGNOFF ERROR" in result.stdout + result.stderr:
        raise ReceivedError(f"signoff exited with {result.returncode} at {corner}; see {OUT}/{corner}.log")
    table = read_corner(Path(OUT) / corner, corner)
    progress(f"{corner}: {len(table)} codes in {seconds:.0f} s")
    return table


def best_code(table):
    return min(table, key=lambda code: table[code]["s11_db"])


def write_document(path, tables, made):
    corners = list(tables)
    header = ["C_ex code"] + [f"{corner} {part}" for corner in corners
                              for part in ("level (dB)", "S11 (dB)", "tank")]
    rows = [[str(code)] + [text for corner in corners for text in (
        f"{tables[corner][code]['received_db']:.2f}", f"{tables[corner][code]['s11_db']:.1f}",
        str(tables[corner][code]["tank_code"]))] for code in CEX_CODES]
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    best = [f"{best_code(tables[corner])} at {corner}" for corner in corners]
    best = " and ".join([", ".join(best[:-1]), best[-1]] if len(best) > 1 else best)
    text = [
        f".. Written by make received (python3 -m lna.received) at commit {made['commit']} on"
        f" {made['date']}. Do not edit.",
        "",
        "Received level against the C_ex code",
        "====================================",
        "",
        f"This table comes from held-code ``sp`` runs at commit {made['commit']}, one a corner::",
        "",
        f"    signoff sim {CONFIGURATION} sp --corner CORNER --at cex_code="
        + ",".join(str(code) for code in CEX_CODES) + f" --samples 0 -j {CORES}",
        "",
        "The level is the differential output against the source's open-circuit voltage at"
        " 2.44 GHz. S11 is the worst point from 2.40 to 2.48 GHz, and the tank column gives the"
        " tank code that the search chose at each held C_ex code. The code with the least"
        f" worst-case S11 is {best}.",
        "",
        rule, line(header), rule, *(line(row) for row in rows), rule, "",
    ]
    path.write_text("\n".join(text))


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m lna.received")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="only this corner (repeatable); every corner by default")
    options = parser.parse_args(arguments)
    signoff = os.environ.get("SIGNOFF", "signoff")
    corners = options.corner or list(CORNERS)
    try:
        made = {"commit": commit_of("."), "date": datetime.date.today().isoformat()}
        tables = {corner: simulate(signoff, corner) for corner in corners}
    except (ReceivedError, OSError, ValueError, subprocess.CalledProcessError) as error:
        progress(f"failed: {error}")
        return 1
    write_document(Path(DOCUMENT), tables, made)
    progress(f"wrote {DOCUMENT} for {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
