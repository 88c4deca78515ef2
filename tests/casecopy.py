# -----------------------------------------------------------------------------
# casecopy.py : copies of a run folder in tests/cases for the tests to edit
# -----------------------------------------------------------------------------

import os
import shutil

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    """Path of a case's spec folder, read in place."""
    return os.path.join(CASES, name, "spec")


def copy_case(name, tmp_path):
    """A copy of the case's spec folder under tmp_path."""
    folder = tmp_path / "spec"
    shutil.copytree(case(name), folder)
    return folder


def rewrite_values(spec, edit):
    """Replace the lines of spec/values.csv by edit(lines)."""
    path = spec / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
