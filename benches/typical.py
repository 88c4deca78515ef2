# -----------------------------------------------------------------------------
# typical.py : typical benches with the pending list
# -----------------------------------------------------------------------------
"""Run from the project's root, `python3 benches/typical.py CONFIG BENCH ...`
runs each bench under `signoff sim` at tt and prints what it prints. Once all
have run, it lists the rows that missed, and exits non-zero if one is neither
on signoff/pending nor a stretch row, or if a bench failed without one.
"""

import fnmatch
import os
import re
import subprocess
import sys
import tomllib

PENDING = "signoff/pending"
ROW = re.compile(r"row (\S+), (missed|not measured)\b")


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def pending_keys(path=PENDING):
    """First word of each line of the pending list that is not a comment."""
    if not os.path.isfile(path):
        return []
    with open(path) as handle:
        return [line.split()[0] for line in handle if line.strip() and not line.lstrip().startswith("#")]


def is_pending(keys, name, row):
    """True when NAME:spec or NAME:spec:ROW, * allowed, lists the row."""
    for key in keys:
        parts = key.split(":")
        if (len(parts) in (2, 3) and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0])
                and (len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]))):
            return True
    return False


def stretch_rows(config):
    """Names of the [[spec]] rows with stretch = true, includes followed."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError):
        return set()
    names = {row.get("name") for row in data.get("spec", []) if row.get("stretch")}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        names |= stretch_rows(path)
    return names


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def run_bench(config, bench):
    """Exit code (None if signoff did not start) and the rows missed or not measured."""
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0"]
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, text=True, errors="replace")
    except OSError as error:
        print(f"{bench}: {error}", flush=True)
        return None, []
    rows = []
    with process.stdout:
        for line in process.stdout:
            print(line, end="", flush=True)
            match = ROW.match(line)
            if match:
                rows.append((match.group(1), match.group(2)))
    return process.wait(), rows


def judge(bench, code, rows, keys, name, stretch):
    """Summary lines of one bench, each with True where it fails make."""
    lines = []
    for row, status in rows:
        if status == "not measured":
            lines.append((f"{bench}: {row} not measured", True))
        elif row in stretch:
            lines.append((f"{bench}: {row} missed, stretch", False))
        elif is_pending(keys, name, row):
            lines.append((f"{bench}: {row} missed, pending", False))
        else:
            lines.append((f"{bench}: {row} missed, not pending", code != 0))
    gating = [row for row, status in rows if row not in stretch]
    if code != 0 and not gating:
        reason = "did not start" if code is None else f"exited {code} without a missed row"
        lines.append((f"{bench}: signoff sim {reason}", True))
    return lines


def main(argv):
    if len(argv) < 3:
        print("usage: python3 benches/typical.py CONFIG BENCH ...", file=sys.stderr)
        return 2
    config, benches = argv[1], argv[2:]
    name = os.path.splitext(os.path.basename(config))[0]
    keys, stretch = pending_keys(), stretch_rows(config)
    summary = []
    for bench in benches:
        code, rows = run_bench(config, bench)
        summary += judge(bench, code, rows, keys, name, stretch)
    print("\nTypical benches, missed rows and failures:" if summary else "\nTypical benches: no row missed")
    for line, failing in summary:
        print(f"  {line}" + " (fails)" * failing)
    failed = [line for line, failing in summary if failing]
    if failed:
        print(f"typical: {len(failed)} failing, see above")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
