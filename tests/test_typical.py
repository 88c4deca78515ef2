# -----------------------------------------------------------------------------
# test_typical.py : make's typical benches against a fake signoff
# -----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "typical.py")

# what the fake signoff sim prints for each bench, and its exit code
STUB = """#!/bin/sh
echo "$3" >> "$(dirname "$0")/ran"
case "$3" in
  ac)
    echo "ac tt: bw_khz=312.9"
    echo "row bandwidth, met on the schematic: 312.903 kHz (at least 200) at tt"
    exit 0 ;;
  chop)
    echo "chop tt: ripple_mt_pp=0.21114, dip_pct=10.522, s1_mv=7.2661"
    echo "row plate_current_dip, missed on the schematic: 10.5216 % (at most 5) at tt"
    echo "row s1_excursion, met on the schematic: 7.26611 mV (at most 10) at tt"
    exit 1 ;;
  step)
    echo "step tt: settle_us=12.5"
    echo "row settle_time, missed on the schematic: 12.5 us (at most 10) at tt"
    exit 1 ;;
  noise)
    echo "noise tt: nt_per_rthz=95, offset_mt=3"
    echo "row noise, missed on the schematic: 95 nT/rtHz (at most 80) at tt"
    echo "row noise_offset, missed on the schematic: 3 mT (at most 1) at tt"
    exit 1 ;;
  dc)
    echo "dc tt: ngspice failed; see build/dc.log"
    echo "row dc_gain, not measured: ngspice failed"
    exit 1 ;;
  *)
    echo "Traceback (most recent call last):" >&2
    exit 2 ;;
esac
"""

PENDING = """# -----------------------------------------------------------------------------
# pending : rows not yet met
# -----------------------------------------------------------------------------
riesh:spec:plate_current_dip   the turn-on charge is not yet taken up
riesh:spec:noise_*   offsets of the noise bench
riesh:spec:dc_gain   not yet run
# riesh:spec:settle_time   a comment names no row
crossings:spec:settle_time   another configuration's row
"""

CONFIG = """include = "signoff/riesh.limits.toml"
"""

LIMITS = """[[spec]]
name    = "noise"
figure  = "noise.nt_per_rthz"
max     = 80
stretch = true
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "bin").mkdir()
    stub = tmp_path / "bin" / "signoff"
    stub.write_text(STUB)
    stub.chmod(0o755)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    (tmp_path / "signoff" / "riesh.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "riesh.limits.toml").write_text(LIMITS)
    return tmp_path


def typical(project, *benches):
    env = dict(os.environ, PATH=f"{project / 'bin'}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run([sys.executable, SCRIPT, "signoff/riesh.toml", *benches], cwd=project,
                            env=env, capture_output=True, text=True, timeout=60)
    ran = (project / "bin" / "ran").read_text().split() if (project / "bin" / "ran").exists() else []
    return result.returncode, result.stdout, ran


def summary(stdout):
    return stdout.split("Typical benches")[-1]


def test_pending_miss_passes_and_is_named(project):
    code, out, ran = typical(project, "ac", "chop", "ac")
    assert code == 0
    assert ran == ["ac", "chop", "ac"]
    assert "row plate_current_dip, missed on the schematic: 10.5216 %" in out
    assert "chop: plate_current_dip missed, pending" in summary(out)
    assert "s1_excursion" not in summary(out)


def test_miss_not_pending_fails_after_the_other_benches(project):
    code, out, ran = typical(project, "step", "ac", "chop")
    assert code == 1
    assert ran == ["step", "ac", "chop"]
    assert "bw_khz=312.9" in out and "dip_pct=10.522" in out
    assert "step: settle_time missed, not pending (fails)" in summary(out)
    assert "chop: plate_current_dip missed, pending" in summary(out)


@pytest.mark.parametrize("bench", ["crash", "nonexistent"])
def test_sim_failing_without_a_row_fails(project, bench):
    code, out, ran = typical(project, bench, "ac")
    assert code == 1
    assert ran == [bench, "ac"]
    assert f"{bench}: signoff sim exited 2 without a missed row (fails)" in summary(out)


def test_pending_row_not_measured_fails(project):
    code, out, _ = typical(project, "dc", "ac")
    assert code == 1
    assert "dc: dc_gain not measured (fails)" in summary(out)


def test_stretch_miss_beside_a_pending_miss_passes(project):
    code, out, _ = typical(project, "noise")
    assert code == 0
    assert "noise: noise missed, stretch" in summary(out)
    assert "noise: noise_offset missed, pending" in summary(out)


def test_every_row_met(project):
    code, out, _ = typical(project, "ac")
    assert code == 0
    assert "Typical benches: no row missed" in out


def test_signoff_missing_fails(project, monkeypatch):
    (project / "bin" / "signoff").unlink()
    monkeypatch.setenv("PATH", str(project / "bin"))
    code, out, _ = typical(project, "ac")
    assert code == 1
    assert "ac: signoff sim did not start (fails)" in summary(out)
