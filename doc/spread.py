# -----------------------------------------------------------------------------
# spread.py : chopped untrimmed offset spread table
# -----------------------------------------------------------------------------
"""Writes doc/spread.rst from the spec folder that `make spread` leaves in
build/signoff/spread/spec. Every sample from 1 to the run's count is listed,
and one that left no figure is listed as failed with the last line its
bench wrote."""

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
OWN_LINES = ("spread:", "trim:")  # prefixes of the bench's own lines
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

def read_samples(spec, count, corner=CORNER):
    """Every sample from 1 to count, with its figures or its failure."""
    try:
        found = runs.sample_figures(spec, (OFFSET_ROW, SENSITIVITY_ROW), (corner,), count)
    except runs.RunError as error:
        raise SpreadError(str(error)) from None
    samples = []
    for number in range(1, count + 1):
        figures = found.get((corner, number))
        if figures is None:
            reason = runs.failure_reason(spec, BENCH, corner, number, OWN_LINES)
            samples.append(Sample(number, failure=reason))
        else:
            samples.append(Sample(number, figures[OFFSET_ROW], figures[SENSITIVITY_ROW]))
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
    args = runs.sample_table_arguments(argv, "doc/spread.rst", "signoff/spread.toml",
                                       DEFAULT_SPEC, SAMPLES, OUTPUT)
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
