# -----------------------------------------------------------------------------
# spread.py : chopped untrimmed offset spread table
# -----------------------------------------------------------------------------
"""Writes doc/spread.rst from the spec folder that `make spread` leaves in
build/signoff/spread/spec. Every sample from 1 to the run's count is listed,
and one that left no figure is listed as failed with the last line its
bench wrote."""

import argparse
import math
import os
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runs  # noqa: E402

ROOT = runs.ROOT
DEFAULT_SPEC = os.path.join(ROOT, "build", "signoff", "spread", "spec")
OUTPUT = os.path.join(ROOT, "doc", "spread.rst")
BENCH = "spread"
CORNER = "tt"
SAMPLES = 30
OFFSET_ROW = "chopped_offset_untrimmed"
SENSITIVITY_ROW = "chopped_sensitivity_untrimmed"
INPUTS = ["circuits", "benches", "trim", "layout", "signoff"]


class SpreadError(Exception):
    pass


@dataclass
class Sample:
    number: int
    offset: float = None
    sensitivity: float = None
    failure: str = None


@dataclass
class Spread:
    count: int
    mean: float
    sigma: float
    smallest: Sample
    largest: Sample

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------

def failure_reason(spec, number, corner=CORNER):
    """Last line that a failed sample's bench wrote."""
    folder = os.path.join(spec, BENCH, f"{corner}_sample_{number}")
    if not os.path.isdir(folder):
        return "no run folder"
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        return "no command.log"
    with open(log, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        return "empty command.log"
    ours = [line for line in lines if line.startswith(("spread:", "trim:"))]
    return (ours or lines)[-1]


def read_samples(spec, count, corner=CORNER):
    """Every sample from 1 to count, with its figures or its failure."""
    try:
        entries = runs.read_values(os.path.join(spec, "values.csv"))
    except runs.RunError as error:
        raise SpreadError(str(error)) from None
    found = {}
    for entry in entries:
        if entry["row"] not in (OFFSET_ROW, SENSITIVITY_ROW):
            raise SpreadError(f"values.csv holds row {entry['row']}, not a spread row")
        match = re.fullmatch(rf"{corner} sample (\d+)", entry["where"].strip())
        if not match:
            raise SpreadError(f"values.csv place {entry['where']!r} is not a {corner} sample")
        number = int(match.group(1))
        if not 1 <= number <= count:
            raise SpreadError(f"sample {number} lies outside 1 to {count}")
        if not math.isfinite(entry["value"]):
            raise SpreadError(f"sample {number}: {entry['row']} is {entry['value']}")
        key = (entry["row"], number)
        if key in found:
            raise SpreadError(f"sample {number}: {entry['row']} appears twice")
        found[key] = entry["value"]

    samples = []
    for number in range(1, count + 1):
        offset, sensitivity = found.get((OFFSET_ROW, number)), found.get((SENSITIVITY_ROW, number))
        if (offset is None) != (sensitivity is None):
            raise SpreadError(f"sample {number} has only one of its two figures")
        if offset is None:
            samples.append(Sample(number, failure=failure_reason(spec, number, corner)))
        else:
            samples.append(Sample(number, offset, sensitivity))
    return samples


def spread(samples):
    """Mean, sigma (n - 1), smallest and largest over the samples that ran."""
    ran = [sample for sample in samples if sample.failure is None]
    if len(ran) < 2:
        raise SpreadError(f"{len(ran)} samples ran, too few for a sigma")
    values = [sample.offset for sample in ran]
    return Spread(count=len(ran), mean=statistics.mean(values), sigma=statistics.stdev(values),
                  smallest=min(ran, key=lambda sample: sample.offset),
                  largest=max(ran, key=lambda sample: sample.offset))


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run_commit(commit=None):
    try:
        return runs.clean_commit(INPUTS, commit)
    except runs.RunError as error:
        raise SpreadError(str(error)) from None


def view(spec):
    try:
        return runs.described_view(os.path.join(spec, BENCH))
    except runs.RunError as error:
        raise SpreadError(str(error)) from None


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def document(samples, result, commit, where, run_view, corner=CORNER):
    failed = [sample for sample in samples if sample.failure is not None]
    summary = [
        ["Samples that ran", f"{result.count} of {len(samples)}"],
        ["Mean", f"{result.mean:.3f}"],
        ["Sigma", f"{result.sigma:.3f}"],
        ["Mean less 3 sigma", f"{result.low:.3f}"],
        ["Mean plus 3 sigma", f"{result.high:.3f}"],
        ["Smallest", f"{result.smallest.offset:.3f} (sample {result.smallest.number})"],
        ["Largest", f"{result.largest.offset:.3f} (sample {result.largest.number})"],
    ]
    rows = []
    for sample in samples:
        if sample.failure is None:
            rows.append([str(sample.number), f"{sample.offset:.3f}", f"{sample.sensitivity:.3f}"])
        else:
            rows.append([str(sample.number), f"failed, {sample.failure}", ""])
    failures = (f" {len(failed)} samples failed and are listed as failed, without a figure."
                if failed else " Every sample ran.")
    return (HEADER
            + textwrap.fill(" ".join(PARAGRAPH.format(
                corner=corner, count=len(samples), commit=commit, where=where,
                view=run_view, failures=failures).split()), 78) + "\n\n"
            + SPREAD_SECTION + runs.list_table(["Figure", "Offset (mT)"], summary)
            + SAMPLES_SECTION + runs.list_table(["Sample", "Offset (mT)", "Sensitivity (mV/mT)"], rows))


HEADER = """.. ----------------------------------------------------------------------------
.. spread.rst : chopped untrimmed offset over mismatch samples
.. ----------------------------------------------------------------------------
.. Generated by doc/spread.py (make spread); do not edit.

=======================================
RIESH chopped untrimmed offset spread
=======================================

"""

PARAGRAPH = """This file is generated by doc/spread.py (make spread). The
chopped untrimmed offset is the trim bench's untrimmed offset without the
trim. A zero-field reading with the choppers running at the default codes
(bias 16, offset 32), less VREF, is divided by the sensitivity from a +20 mT
reading at the same codes, and each reading is the trim bench's own. The
figures come from the signoff sim run of signoff/spread.toml at commit
{commit} ({where}), at {corner} over {count} fixed-seed mismatch samples, with
{view}.{failures}

"""

SPREAD_SECTION = """1. Spread
=========

The statistics of the samples that ran are listed below. Sigma is the
sample standard deviation, and the 3 sigma bounds lie about the mean.

"""

SAMPLES_SECTION = """
2. Samples
==========

Each sample's offset and its sensitivity at default codes are listed below.

"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/spread.rst from the run of make spread")
    parser.add_argument("spec", nargs="?", default=DEFAULT_SPEC,
                        help="spec folder of the run of signoff/spread.toml")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples the run drew")
    parser.add_argument("--commit", help="commit of the run, where HEAD is not")
    parser.add_argument("--output", default=OUTPUT, help="file to write")
    args = parser.parse_args(argv)
    spec = os.path.abspath(args.spec)
    try:
        samples = read_samples(spec, args.samples)
        result = spread(samples)
        text = document(samples, result, run_commit(args.commit),
                        os.path.relpath(spec, ROOT), view(spec))
    except (SpreadError, runs.RunError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    failed = [sample.number for sample in samples if sample.failure is not None]
    print(f"wrote {os.path.relpath(args.output, ROOT)}: {result.count} of {len(samples)} samples, "
          f"mean {result.mean:.3f} mT, sigma {result.sigma:.3f} mT")
    if failed:
        print(f"spread: samples {', '.join(map(str, failed))} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
