# -----------------------------------------------------------------------------
# test_plate.py : plate bench model against its equations
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")

# Horizontal Hall Effect Sensor with High Maximum Absolute Sensitivity,
# equation (8): 1250 (9/39 + 2/5 x 0.2/3) = 321.8 ohm at 30 C; the n-well
# coefficients 1.483e-3 and 7.824e-6 give x1.2115 at 125 C
R30 = 1250 * (9 / 39 + 2 / 5 * 0.2 / 3)
R125 = R30 * (1 + 1.483e-3 * 95 + 7.824e-6 * 95 ** 2)
SI = 117.0


@pytest.fixture(scope="module")
def figures():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", "plate_check.sp"], cwd=CASES,
                            capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^plate\.(\w+) = (\S+)$", result.stdout, re.M))
    assert result.returncode == 0 and len(values) == 4, result.stdout + result.stderr
    return {name: float(value) for name, value in values.items()}


def test_resistance_between_strip_sets(figures):
    assert figures["r30_ohm"] == pytest.approx(R30, rel=0.002)
    assert figures["r125_ohm"] == pytest.approx(R125, rel=0.002)


def test_hall_voltage_and_sign(figures):
    assert figures["hall_v_per_at"] == pytest.approx(SI, rel=0.002)
    assert figures["hall_neg_v_per_at"] == pytest.approx(SI, rel=0.002)
