# -----------------------------------------------------------------------------
# runs.py : sign-off run folders, their commit and view
# -----------------------------------------------------------------------------

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_SPEC = os.path.join(ROOT, "build", "signoff", "riesh", "spec")
EXTRACTED_CELL = re.compile(r"^\* (\w+), extracted by the project$", re.M)
CELL_NAMES = {"stages": "array"}
CORNER_ORDER = ["tt", "slow", "slow_cold", "fast"]


class RunError(Exception):
    pass


@dataclass
class Run:
    config: str
    spec: str
    commit: str
    values: list = field(default_factory=list)

    @property
    def label(self):
        return f"make test run of commit {self.commit}"

    @property
    def report(self):
        return os.path.join(os.path.dirname(self.spec), "report.json")

    def bench(self, name):
        return os.path.join(self.spec, name)

    def rows(self):
        return rows(self.config)

    def bench_view(self, bench):
        """View of a bench's figures, from the netlist column of its rows."""
        names = {row["name"] for row in self.rows() if row["figure"].split(".")[0] == bench}
        netlists = {entry["netlist"] for entry in self.values if entry["row"] in names}
        if len(netlists) != 1:
            raise RunError(f"bench {bench} has {len(netlists)} netlist labels in values.csv")
        return self.view(bench, netlists.pop())

    def view(self, bench, netlist):
        """Schematic, extracted or model, as the netlist column of values.csv
        says. signoff calls a channel run schematic even where a cell runs on
        its extraction, so the bench's own cells say which ones did."""
        if netlist == "layout":
            return "extracted"
        if netlist == "model":
            return "model"
        if netlist != "schematic":
            raise RunError(f"netlist {netlist!r} of bench {bench} is not schematic, layout or model")
        cells = extracted_cells(self.bench(bench))
        if not cells:
            view = "schematic"
        else:
            names = " and ".join(CELL_NAMES.get(cell, cell) for cell in cells)
            view = f"{names} extracted, other blocks schematic"
        return f"model, from block runs with the {view}" if bench == MODEL_BENCH else view


MODEL_BENCH = "model"


def rows(config):
    """Rows of a configuration, the included limits first."""
    with open(os.path.join(ROOT, "signoff", f"{config}.toml"), "rb") as handle:
        data = tomllib.load(handle)
    included = []
    if "include" in data:
        with open(os.path.join(ROOT, data["include"]), "rb") as handle:
            included = tomllib.load(handle).get("spec", [])
    return included + data.get("spec", [])


def extracted_cells(folder):
    """Cells that a bench ran on their extraction, from the first run's
    cells.spice."""
    if not os.path.isdir(folder):
        raise RunError(f"no bench folder {folder}")
    runs = sorted(name for name in os.listdir(folder)
                  if os.path.isfile(os.path.join(folder, name, "cells.spice")))
    if not runs:
        raise RunError(f"no cells.spice under {folder}")
    with open(os.path.join(folder, runs[0], "cells.spice")) as handle:
        return sorted(set(EXTRACTED_CELL.findall(handle.read())))


def described_view(folder):
    """The blocks that a bench ran on their extraction, as a clause for a
    document's run sentence."""
    cells = extracted_cells(folder)
    if not cells:
        return "every block on its schematic"
    names = " and ".join(CELL_NAMES.get(cell, cell) for cell in cells)
    return f"the {names} extracted and every other block on its schematic"


def corners(folder):
    """Corner runs of a bench folder without samples, in the usual order."""
    if not os.path.isdir(folder):
        raise RunError(f"no bench folder {folder}")
    found = [name for name in os.listdir(folder)
             if os.path.isdir(os.path.join(folder, name)) and "_sample_" not in name]
    known = [name for name in CORNER_ORDER if name in found]
    return known + sorted(set(found) - set(known))


def sample_folder(where):
    """Run folder of a values.csv place ('slow_cold sample 4')."""
    match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where.strip())
    if not match:
        raise RunError(f"place {where!r} is not a corner or a corner's sample")
    corner, sample = match.groups()
    return f"{corner}_sample_{sample}" if sample else corner


def sample_table_arguments(argv, table, config, spec, samples, output):
    """Arguments of a generator that writes table from a sampled run of
    config: the spec folder, the samples drawn, the commit and the output."""
    parser = argparse.ArgumentParser(description=f"{table} from the run of {config}")
    parser.add_argument("spec", nargs="?", default=spec,
                        help=f"spec folder of the run of {config}")
    parser.add_argument("--samples", type=int, default=samples, help="samples the run drew")
    parser.add_argument("--commit", help="commit of the run, where HEAD is not")
    parser.add_argument("--output", default=output, help="file to write")
    return parser.parse_args(argv)


def sample_figures(spec, rows, corners, count):
    """{(corner, number): {row: value}} from spec/values.csv for samples 1 to
    count of the corners, each holding every one of rows; a sample that holds
    none of them is left out as failed. Any other row or place, a sample
    outside 1 to count, a value that is not finite, a row given twice or a
    sample holding only some of the rows raises."""
    found = {}
    for entry in read_values(os.path.join(spec, "values.csv")):
        if entry["row"] not in rows:
            raise RunError(f"values.csv holds row {entry['row']}, not one of {', '.join(rows)}")
        match = re.fullmatch(r"(\w+) sample (\d+)", entry["where"].strip())
        if not match or match.group(1) not in corners:
            raise RunError(f"values.csv place {entry['where']!r} is not a sample of "
                           f"{' or '.join(corners)}")
        corner, number = match.group(1), int(match.group(2))
        if not 1 <= number <= count:
            raise RunError(f"{corner} sample {number} lies outside 1 to {count}")
        if not math.isfinite(entry["value"]):
            raise RunError(f"{corner} sample {number}: {entry['row']} is {entry['value']}")
        figures = found.setdefault((corner, number), {})
        if entry["row"] in figures:
            raise RunError(f"{corner} sample {number}: {entry['row']} appears twice")
        figures[entry["row"]] = entry["value"]
    for (corner, number), figures in found.items():
        if set(figures) != set(rows):
            raise RunError(f"{corner} sample {number} has only {', '.join(sorted(figures))} "
                           f"of its figures")
    return found


def failure_reason(spec, bench, corner, number, prefixes):
    """Last line that a failed sample's command wrote, the last of its own
    lines (those starting with one of prefixes) where it wrote any."""
    folder = os.path.join(spec, bench, f"{corner}_sample_{number}")
    if not os.path.isdir(folder):
        return "no run folder"
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        return "no command.log"
    with open(log, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        return "empty command.log"
    ours = [line for line in lines if line.startswith(tuple(prefixes))]
    return (ours or lines)[-1]


def read_values(path):
    if not os.path.isfile(path):
        raise RunError(f"no values table {path}")
    with open(path, newline="") as handle:
        entries = list(csv.DictReader(handle))
    for number, entry in enumerate(entries, 2):
        if None in entry.values() or set(entry) != {"row", "where", "value", "unit", "netlist"}:
            raise RunError(f"{path}:{number}: expected row, where, value, unit and netlist")
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise RunError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
    if not entries:
        raise RunError(f"{path}: no values")
    return entries


# -----------------------------------------------------------------------------
# Commit of a run
# -----------------------------------------------------------------------------

def git(*arguments, data=None):
    result = subprocess.run(["git", "-C", ROOT, *arguments], input=data,
                            capture_output=True, check=False)
    if result.returncode != 0:
        raise RunError(f"git {' '.join(arguments)}: {result.stderr.decode().strip()}")
    return result.stdout


def tracked_inputs(inputs):
    tracked = set(git("ls-files").decode().split())
    paths = {}
    for path, digest in inputs.items():
        path = os.path.normpath(path)
        if path in tracked:
            paths[path] = digest
    if not paths:
        raise RunError("the report lists no tracked input")
    return paths


def blob_digests(commit, paths):
    """sha256 of each path at a commit, None where it is missing."""
    request = "".join(f"{commit}:{path}\n" for path in paths).encode()
    output = git("cat-file", "--batch", data=request)
    digests, offset = {}, 0
    for path in paths:
        end = output.index(b"\n", offset)
        header = output[offset:end].split()
        offset = end + 1
        if header[-1] == b"missing":
            digests[path] = None
            continue
        size = int(header[2])
        digests[path] = hashlib.sha256(output[offset:offset + size]).hexdigest()
        offset += size + 1
    return digests


def input_commit(inputs):
    """Newest commit whose tracked files match the run's inputs. make plots
    right after make test gives the run's own commit; a later commit that
    changes no input can only be told apart with --commit."""
    paths = tracked_inputs(inputs)
    for commit in git("rev-list", "HEAD").decode().split():
        if blob_digests(commit, paths) == paths:
            return git("rev-parse", "--short", commit).decode().strip()
    raise RunError("no commit of this branch holds the run's inputs, so name it with --commit")


def open_run(spec, config, commit=None):
    report = os.path.join(os.path.dirname(spec), "report.json")
    if not os.path.isfile(report):
        raise RunError(f"no report {report}")
    with open(report) as handle:
        data = json.load(handle)
    if data.get("name") != config:
        raise RunError(f"{report} is a run of {data.get('name')!r}, not {config}")
    if commit is None:
        commit = input_commit(data.get("inputs", {}))
    run = Run(config=config, spec=spec, commit=commit)
    run.values = read_values(os.path.join(spec, "values.csv"))
    return run


def clean_commit(inputs, commit=None):
    """The named commit, or HEAD where no input differs from it."""
    if commit:
        return commit
    if git("status", "--porcelain", "--", *inputs).decode().strip():
        raise RunError("inputs differ from HEAD, so name the run's commit with --commit")
    return git("rev-parse", "--short", "HEAD").decode().strip()


def list_table(header, rows):
    """A reStructuredText list-table with one header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"
