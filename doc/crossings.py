# -----------------------------------------------------------------------------
# crossings.py : corner-crossing table from make crossings
# -----------------------------------------------------------------------------
"""Writes doc/crossings.rst from the values that `make crossings` leaves in
build/signoff/crossings/spec/values.csv, judged against the rows of
signoff/crossings.toml and every file it includes."""

import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VALUES = os.path.join(ROOT, "build", "signoff", "crossings", "spec", "values.csv")
CONFIG = os.path.join(ROOT, "signoff", "crossings.toml")
OUTPUT = os.path.join(ROOT, "doc", "crossings.rst")
SAMPLED = ("stack", "offset", "ofsdac", "biasdac")


def load(path, seen=None):
    """Rows and corners of a configuration and of the files it includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs, corners = list(config.get("spec", [])), list(config.get("corner", []))
    if "include" in config:
        more_specs, more_corners = load(os.path.join(ROOT, config["include"]))
        specs, corners = more_specs + specs, more_corners + corners
    return specs, corners


def badness(row, value):
    """How far a value lies toward its row's limits; larger is worse."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return max(value - high, low - value)
    if high is not None:
        return value - high
    if low is not None:
        return low - value
    return 0.0


def status(row, value):
    if row.get("stretch"):
        return "printed"
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    return "met" if low <= value <= high else "missed"


def table(values, specs, corners):
    rows = {row["name"]: row for row in specs}
    found = {}
    for entry in values:
        if entry["row"] not in rows:
            raise ValueError(f"row {entry['row']} is not in the configuration")
        if entry["where"] not in corners:
            raise ValueError(f"corner {entry['where']} is not a crossing")
        value = float(entry["value"])
        key = (entry["row"], entry["where"])
        row = rows[entry["row"]]
        if key not in found or badness(row, value) > badness(row, found[key]):
            found[key] = value
    if not found:
        raise ValueError("no crossing values")
    names = [row["name"] for row in specs if any(key[0] == row["name"] for key in found)]
    lines = ["   * - Row", "     - Limit"] + [f"     - {corner}" for corner in corners]
    for name in names:
        row = rows[name]
        limit = " and ".join(part for part in (f"at least {row['min']}" if "min" in row else "",
                                                f"at most {row['max']}" if "max" in row else "") if part)
        lines += [f"   * - {name}", f"     - {limit or 'printed'} {row.get('unit', '')}".rstrip()]
        for corner in corners:
            value = found.get((name, corner))
            lines.append(f"     - {value:.4g}, {status(row, value)}" if value is not None else "     - not run")
    return lines


def sampled_figures(corners):
    """Nominal figures of the benches whose rows need samples, from each
    run's logs, as bench.figure: least to greatest."""
    spec = os.path.dirname(VALUES)
    figures = {}
    for bench in SAMPLED:
        for corner in corners:
            logs = [os.path.join(spec, bench, corner, name) for name in ("run.log", "post.log")]
            if not os.path.isfile(logs[0]):
                raise ValueError(f"{bench} did not run at {corner}")
            lines = []
            for log in logs:
                if os.path.isfile(log):
                    with open(log) as handle:
                        lines += handle.readlines()
            for line in lines:
                name, _, value = line.partition(" = ")
                if not value or " " in name.strip():
                    continue
                try:
                    number = float(value.split()[0])
                except ValueError:
                    continue
                key = f"{bench}.{name.strip()}"
                figures.setdefault(key, []).append(number)
    return [f"   * - {key}\n     - {min(values):.4g} to {max(values):.4g}"
            for key, values in sorted(figures.items())]


def main():
    specs, corners = load(CONFIG)
    crossing = [corner["name"] for corner in corners
                if corner["name"] not in ("tt", "slow", "slow_cold", "fast")]
    if not os.path.isfile(VALUES):
        print(f"crossings: {VALUES} is missing, run make crossings first", file=sys.stderr)
        return 1
    with open(VALUES, newline="") as handle:
        values = list(csv.DictReader(handle))
    lines = table(values, specs, crossing)
    others = sampled_figures(crossing)
    with open(OUTPUT, "w") as handle:
        handle.write(HEADER + "\n".join(lines) + "\n" + OTHERS + "\n".join(others) + "\n")
    return 0


HEADER = """.. ----------------------------------------------------------------------------
.. crossings.rst : block benches at the corner crossings
.. ----------------------------------------------------------------------------
.. Generated by doc/crossings.py from the run of make crossings; do not edit.

=======================
RIESH corner crossings
=======================

Each block's shortest bench was run once on the schematic at the crossings of
the specification's ranges that the four sign-off corners do not hold. The
slow and cold crossing (ss, 3.0 V, -40 C) is the slow_cold sign-off corner.
The corners are fast_hot_low (ff, 3.0 V, 125 C, low R and C), fast_hot (ff,
3.6 V, 125 C, low R and C), slow_low_rc (ss, 3.0 V, 125 C, low R and C) and
fast_high_rc (ff, 3.6 V, -40 C, high R and C). The worst value of each row at
each corner is listed below.

.. list-table::
   :header-rows: 1

"""

OTHERS = """
The stack, offset and DAC benches have rows only with mismatch samples,
which the crossings run leaves out, so their nominal figures are listed
over the four crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least to greatest

"""

if __name__ == "__main__":
    sys.exit(main())
