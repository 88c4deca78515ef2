# -----------------------------------------------------------------------------
# test_dnl.py : known answers for the DAC linearity figures
# -----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import dnl  # noqa: E402


def write_codes(path, *columns):
    with open(path, "w") as handle:
        for code in range(len(columns[0])):
            fields = []
            for column in columns:
                fields += [f"{code:.10e}", f"{column[code]:.10e}"]
            handle.write(" ".join(fields) + "\n")


def ramp(codes, step=1.0):
    return step * np.arange(codes, dtype=float)


def run(kind, directory):
    env = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "dnl.py"), kind],
                          capture_output=True, text=True, env=env)


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

def test_one_wide_step():
    # 31 steps of 1 and one of 1.5 over 32 codes: mean step 31.5/31
    values = ramp(32)
    values[20:] += 0.5
    expected = 1.5 / (31.5 / 31) - 1
    assert dnl.worst(dnl.dnl(values)) == pytest.approx(expected, abs=1e-12)
    assert dnl.monotonic(values) == 1


def test_one_narrow_step_is_negative():
    values = ramp(64, 3.1e-3)
    values[32:] -= 0.4 * 3.1e-3
    mean = (63 - 0.4) / 63
    assert dnl.worst(dnl.dnl(values)) == pytest.approx(0.6 / mean - 1, abs=1e-12)


@pytest.mark.parametrize("first, second, expected", [
    (0.4, -0.2, 0.4),
    (-0.2, 0.4, 0.4),
    (-0.4, 0.2, -0.4),
    (0.2, -0.4, -0.4),
])
def test_worst_keeps_sign_in_either_order(first, second, expected):
    errors = np.zeros(31)
    errors[5] = first
    errors[25] = second
    assert dnl.worst(errors) == expected


def test_step_back_is_not_monotonic():
    values = ramp(64)
    values[40:] -= 1.2
    assert dnl.monotonic(values) == 0
    assert dnl.worst(dnl.dnl(values)) < -1


def test_falling_transfer_is_not_monotonic():
    assert dnl.monotonic(-ramp(32)) == 0


def test_flat_transfer_fails():
    with pytest.raises(dnl.DnlError):
        dnl.dnl(np.ones(32))


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def test_ofsdac_figures(tmp_path):
    # 3.1 mV a code at the output, 72 nA a code out of fb, 32 is zero
    output = (np.arange(64) - 32) * 3.1e-3
    current = (32 - np.arange(64)) * 72e-9
    write_codes(tmp_path / "ofsdac.txt", output, current)
    result = run("ofsdac", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["step_mt"] == pytest.approx(0.31, rel=1e-5)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-5)
    assert figures["monotonic"] == 1
    assert figures["zero_lsb"] == pytest.approx(0, abs=1e-5)


def test_ofsdac_zero_sign(tmp_path):
    # a quarter unit less into fb at every code puts the output a quarter step high
    output = (np.arange(64) - 32) * 3.1e-3
    current = (32 - np.arange(64) - 0.25) * 72e-9
    write_codes(tmp_path / "ofsdac.txt", output, current)
    figures = printed(run("ofsdac", tmp_path).stdout)
    assert figures["zero_lsb"] == pytest.approx(0.25, rel=1e-5)


def test_biasdac_figures(tmp_path):
    # I0 (0.84 + 0.01 code) with I0 = 340 uA
    current = 340e-6 * (0.84 + 0.01 * np.arange(32))
    write_codes(tmp_path / "biasdac.txt", current)
    result = run("biasdac", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["step_pct"] == pytest.approx(1.0, rel=1e-5)
    assert figures["code0_pct"] == pytest.approx(84.0, rel=1e-5)
    assert figures["stage_ua"] == pytest.approx(340.0, rel=1e-5)
    assert figures["monotonic"] == 1


def test_missing_table_fails(tmp_path):
    result = run("biasdac", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines + lines[-1:],
    lambda lines: lines[:3] + ["3.0 abc"] + lines[4:],
    lambda lines: lines[:3] + ["3.0 nan"] + lines[4:],
    lambda lines: lines[:3] + ["3.0 1.0 2.0"] + lines[4:],
    lambda lines: lines[:3] + ["4.0 1.0"] + lines[4:],
    lambda lines: [],
])
def test_garbled_table_fails(tmp_path, edit):
    write_codes(tmp_path / "biasdac.txt", 340e-6 * (0.84 + 0.01 * np.arange(32)))
    lines = (tmp_path / "biasdac.txt").read_text().splitlines()
    (tmp_path / "biasdac.txt").write_text("\n".join(edit(lines)) + "\n")
    result = run("biasdac", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_kind_fails(tmp_path):
    assert run("nokind", tmp_path).returncode != 0
