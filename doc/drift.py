# -----------------------------------------------------------------------------
# drift.py : trimmed offset across temperature over many draws
# -----------------------------------------------------------------------------
"""Writes doc/drift.rst from the spec folder that `make drift` leaves in
build/signoff/drift/spec. Every sample of each corner is listed, one that
left no figure as failed with the last line its bench wrote, and every
residual beyond the limit is marked as a miss."""

import os
import re
import sys
import textwrap
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runs  # noqa: E402

ROOT = runs.ROOT
DEFAULT_SPEC = os.path.join(ROOT, "build", "signoff", "drift", "spec")
OUTPUT = os.path.join(ROOT, "doc", "drift.rst")
BENCH = "drift"
OWN_LINES = ("drift:", "trim:")  # prefixes of the bench's own lines
CORNERS = ["slow", "slow_cold", "typical_cold"]
SAMPLES = 16
LIMIT_MT = 1.5
RESIDUAL_ROW = "offset_temperature_draws"
UNTRIMMED_ROW = "offset_untrimmed_27c_draws"
INPUTS = ["circuits", "benches", "trim", "layout", "signoff"]
CONDITIONS = {
    "slow": "ss, 3.0 V, 125 C, high R and C",
    "slow_cold": "ss, 3.0 V, -40 C, high R and C",
    "typical_cold": "tt, 3.6 V, -40 C, typical R and C",
}


class DriftError(Exception):
    pass


@dataclass
class Sample:
    corner: str
    number: int
    residual: float = None
    untrimmed: float = None
    failure: str = None
    accepted: bool = None

    @property
    def missed(self):
        return self.failure is None and abs(self.residual) > LIMIT_MT


@dataclass
class Summary:
    corner: str
    count: int
    ran: int
    worst: Sample
    misses: list


# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------

def accepted(spec, corner, number):
    """Whether the trim accepted a sample that ran, from its bench's output;
    a missing or garbled line raises."""
    log = os.path.join(spec, BENCH, f"{corner}_sample_{number}", "command.log")
    if not os.path.isfile(log):
        raise DriftError(f"{corner} sample {number}: no command.log")
    with open(log, errors="replace") as handle:
        found = re.findall(r"^accepted = (\S+)$", handle.read(), re.M)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise DriftError(f"{corner} sample {number}: no single accepted line of 0 or 1")
    return found[0] == "1"


def read_samples(spec, count, corners=CORNERS):
    """{corner: [Sample 1 .. count]}, with the figures or the failure."""
    try:
        found = runs.sample_figures(spec, (RESIDUAL_ROW, UNTRIMMED_ROW), corners, count)
    except runs.RunError as error:
        raise DriftError(str(error)) from None
    samples = {}
    for corner in corners:
        samples[corner] = []
        for number in range(1, count + 1):
            figures = found.get((corner, number))
            if figures is None:
                reason = runs.failure_reason(spec, BENCH, corner, number, OWN_LINES)
                samples[corner].append(Sample(corner, number, failure=reason))
            else:
                samples[corner].append(Sample(corner, number, figures[RESIDUAL_ROW],
                                              figures[UNTRIMMED_ROW],
                                              accepted=accepted(spec, corner, number)))
    return samples


def summary(corner, samples):
    """The residual furthest from zero and the misses of one corner."""
    ran = [sample for sample in samples if sample.failure is None]
    if not ran:
        raise DriftError(f"no sample ran at {corner}")
    worst = max(ran, key=lambda sample: abs(sample.residual))
    return Summary(corner, len(samples), len(ran), worst,
                   [sample for sample in ran if sample.missed])


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def residual_cell(sample):
    if sample.failure is not None:
        return f"failed, {sample.failure}"
    notes = [note for note, flag in (("miss", sample.missed), ("refused", not sample.accepted))
             if flag]
    return f"{sample.residual:.3f}" + (f" ({', '.join(notes)})" if notes else "")


def document(samples, commit, where, run_view, corners=CORNERS):
    summaries = [summary(corner, samples[corner]) for corner in corners]
    misses = sum(len(result.misses) for result in summaries)
    failed = sum(result.count - result.ran for result in summaries)
    if misses == 1:
        outcome = f"One residual lies beyond {LIMIT_MT} mT and is marked as a miss."
    elif misses:
        outcome = f"{misses} residuals lie beyond {LIMIT_MT} mT and are marked as misses."
    else:
        outcome = f"Every residual lies within {LIMIT_MT} mT."
    refused = [sample for corner in corners for sample in samples[corner]
               if sample.failure is None and not sample.accepted]
    if refused:
        names = [f"{sample.corner} sample {sample.number}" for sample in refused]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        outcome += (f" The trim refused {listed}, whose "
                    + ("residual is" if len(names) == 1 else "residuals are")
                    + " read at the clamped codes that it chose.")
    if failed:
        outcome += (" One sample failed and is" if failed == 1 else f" {failed} samples failed and are")
        outcome += " listed as failed, without a figure."
    summary_rows = []
    for result in summaries:
        worst = result.worst
        summary_rows.append([
            result.corner, CONDITIONS.get(result.corner, ""), f"{result.ran} of {result.count}",
            f"{worst.residual:.3f} (sample {worst.number})", str(len(result.misses))])
    sample_rows = []
    count = len(samples[corners[0]])
    for index in range(count):
        cells = [str(index + 1)]
        for corner in corners:
            sample = samples[corner][index]
            untrimmed = "" if sample.failure is not None else f"{sample.untrimmed:.3f}"
            cells += [untrimmed, residual_cell(sample)]
        sample_rows.append(cells)
    sample_header = ["Sample"]
    for corner in corners:
        sample_header += [f"{corner} untrimmed at 27 C (mT)", f"{corner} residual (mT)"]
    return (HEADER
            + textwrap.fill(" ".join(PARAGRAPH.format(
                count=count, commit=commit, where=where, view=run_view,
                outcome=outcome, limit=LIMIT_MT).split()), 78) + "\n\n"
            + SUMMARY_SECTION
            + runs.list_table(["Corner", "Conditions", "Samples that ran", "Worst residual (mT)",
                               "Misses"], summary_rows)
            + SAMPLES_SECTION + runs.list_table(sample_header, sample_rows))


HEADER = """.. ----------------------------------------------------------------------------
.. drift.rst : trimmed offset across temperature over many draws
.. ----------------------------------------------------------------------------
.. Generated by doc/drift.py (make drift); do not edit.

=========================================
RIESH trimmed offset over many draws
=========================================

"""

PARAGRAPH = """This file is generated by doc/drift.py (make drift). Each draw is
trimmed at 27 C and 3.3 V by the trim procedure of the datasheet on its own
process corner, and its residual offset is then read at the corner's supply
and temperature at the final codes. The readings are the trim bench's, at a
relative tolerance of 1e-4. The untrimmed offset is the trim's first reading
at 27 C and 3.3 V at the default codes. The figures come from the signoff sim
run of signoff/drift.toml at commit {commit} ({where}), over {count}
fixed-seed mismatch samples at each corner, with {view}. The limit is the
specification's {limit} mT across temperature. {outcome}

"""

SUMMARY_SECTION = """1. Residual offset
==================

The worst residual and the number of misses at each corner are listed
below.

"""

SAMPLES_SECTION = """
2. Samples
==========

Each draw's untrimmed offset at 27 C and its residual at the corner are
listed below. The same sample number is the same mismatch draw at every
corner.

"""


def main(argv=None):
    args = runs.sample_table_arguments(argv, "doc/drift.rst", "signoff/drift.toml",
                                       DEFAULT_SPEC, SAMPLES, OUTPUT)
    spec = os.path.abspath(args.spec)
    try:
        samples = read_samples(spec, args.samples)
        text = document(samples, runs.clean_commit(INPUTS, args.commit),
                        os.path.relpath(spec, ROOT),
                        runs.described_view(os.path.join(spec, BENCH)))
    except (DriftError, runs.RunError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    results = [summary(corner, samples[corner]) for corner in CORNERS]
    print(f"wrote {os.path.relpath(args.output, ROOT)}: " + ", ".join(
        f"{result.corner} worst {result.worst.residual:.3f} mT, {len(result.misses)} misses"
        for result in results))
    failed = [f"{sample.corner} {sample.number}" for corner in CORNERS
              for sample in samples[corner] if sample.failure is not None]
    if failed:
        print(f"drift: samples {', '.join(failed)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
