"""Corner coverage of a signoff run: every row has a figure where it must."""

import csv
import itertools
import sys
import tomllib
from pathlib import Path


def read_configuration(path, parents=()):
    """A configuration with its included files, whose tables of the same name add up."""
    path = Path(path)
    if path.resolve() in parents:
        raise ValueError(f"{path} includes itself")
    text = tomllib.loads(path.read_text())
    included = text.pop("include", [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        part = read_configuration(other, (*parents, path.resolve()))
        for key, value in part.items():
            if isinstance(value, list):
                merged[key] = merged.get(key, []) + value
            else:
                merged.setdefault(key, value)
    for key, value in text.items():
        if isinstance(value, list):
            merged[key] = merged.get(key, []) + value
        else:
            merged.setdefault(key, value)
    return merged


def conditions(row):
    """A row's `at` conditions as the words of each run's place, one string per combination."""
    at = row.get("at", {})
    names = sorted(at, key=str.lower)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [" ".join(f"{name.lower()}={value}" for name, value in zip(names, combination))
            for combination in itertools.product(*values)]


def expected_places(limits):
    """Each row's places: its corners with its conditions, and 'sample N' for a mismatch row."""
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise ValueError("the limits name no corner")
    places = {}
    for row in limits.get("spec", []):
        samples = row.get("samples")

        # Mismatch samples run at the row's own corners, or else at the typical corner
        if samples:
            row_corners = row.get("corners", ["tt"])
            suffixes = [f"sample {index}" for index in range(1, samples + 1)]
        else:
            row_corners = row.get("corners", corners)
            suffixes = [""]
        places[row["name"]] = [" ".join(word for word in (corner, condition, suffix) if word)
                               for corner in row_corners for condition in conditions(row)
                               for suffix in suffixes]
    return places


def pending_rows(path, configuration):
    rows = set()
    prefix = f"{configuration}:spec:"
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        if key.startswith(prefix):
            rows.add(key[len(prefix):])
    return rows


def missing_places(places, values_path, pending):
    found = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{values_path} has no row, where and value columns")
        for record in reader:
            try:
                float(record["value"])
            except (TypeError, ValueError):
                continue
            found.setdefault(record["row"], set()).add(record["where"])
    missing = {}
    for row, wanted in places.items():
        if row in pending:
            continue
        absent = [place for place in wanted if place not in found.get(row, set())]
        if absent:
            missing[row] = absent
    return missing


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m lna.corners CONFIG VALUES PENDING NAME", file=sys.stderr)
        return 2
    config_path, values_path, pending_path, configuration = arguments
    try:
        limits = read_configuration(config_path)
        places = expected_places(limits)
        pending = pending_rows(pending_path, configuration)
        missing = missing_places(places, values_path, pending)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"corners: failed: {error!r}", file=sys.stderr)
        return 1
    for row, wanted in places.items():
        state = "pending" if row in pending else ("missing " + ", ".join(missing[row])
                                                  if row in missing else "present")
        print(f"corners: {row:<16} {len(wanted):>2} places, {state}")
    if missing:
        print(f"corners: {len(missing)} rows lack figures", file=sys.stderr)
        return 1
    present = sum(len(wanted) for row, wanted in places.items() if row not in pending)
    print(f"corners: all {present} figures of the rows that are not pending are present")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
