# -----------------------------------------------------------------------------
# test_measure.py : known answers for the bench measurements
# -----------------------------------------------------------------------------

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from wrdata import write_table  # noqa: E402


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, [0, 1, 2], [5, 6, 7], [8, 9, 10])
    table = measure.read_table(str(path), ["a", "b"])
    assert list(table["b"]) == [8, 9, 10]


def test_table_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.txt"), ["a"])


@pytest.mark.parametrize("text", [
    "0 1\n1 2 3\n",
    "0 1\n1 abc\n",
    "0 1\n1 nan\n",
    "0 1\n",
    "1 1\n0 2\n",
])
def test_table_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["a"])


# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

def test_window_average_of_sine_is_its_offset():
    t = np.linspace(0, 1e-6, 4001)
    v = 1.2 + 0.5 * np.sin(2 * np.pi * t / 250e-9)
    assert measure.window_average(t, v, 250e-9, 750e-9) == pytest.approx(1.2, abs=1e-6)


def test_window_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_average(t, t, -1e-7, 5e-7)


def test_settle_time_of_first_order_step():
    # one-period average of 1 - exp(-t/tau) is within 1% at
    # tau ln((tau/P)(exp(P/tau) - 1) / 0.01) = 4.733 us for tau 1 us, P 250 ns
    t = np.linspace(0, 20e-6, 40001)
    tau = 1e-6
    v = np.where(t < 4e-6, 0.0, 1 - np.exp(-(t - 4e-6) / tau))
    expected = tau * math.log((tau / 250e-9) * (math.exp(250e-9 / tau) - 1) / 0.01)
    assert measure.settle_time(t, v, 4e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_negative_step():
    t = np.linspace(0, 20e-6, 40001)
    v = np.where(t < 4e-6, 1.0, np.exp(-(t - 4e-6) / 0.5e-6))
    fast = measure.settle_time(t, v, 4e-6)
    assert 2.0e-6 < fast < 2.6e-6


def test_settle_time_never_settling_fails():
    t = np.linspace(0, 10e-6, 20001)
    v = np.where(t < 4e-6, 0.0, 1.0) + np.where(t > 9.9e-6, 0.5, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 4e-6)


def test_ripple_leaves_a_settling_ramp_out():
    period = measure.CHOP_PERIOD
    t = np.linspace(0, 16 * period, 16001)
    ripple = 1e-3 * np.sin(2 * np.pi * t / period)
    for slope in (4e3, -4e3):
        v = 1.6 + slope * t + ripple
        # the plain peak-to-peak takes in the ramp's 8 mV, the ripple does not
        assert measure.peak_to_peak(t, v, 4 * period, 12 * period) > 7e-3
        assert measure.ripple_pp(t, v, 4 * period, 12 * period, period) == pytest.approx(
            2e-3, rel=0.01)
    doubled = 1.6 + 2 * ripple
    assert measure.ripple_pp(t, doubled, 4 * period, 12 * period, period) == pytest.approx(
        4e-3, rel=0.01)


def test_ripple_needs_half_a_period_either_side():
    period = measure.CHOP_PERIOD
    t = np.linspace(0, 4 * period, 401)
    with pytest.raises(measure.MeasureError):
        measure.ripple_pp(t, np.zeros_like(t), 0, 2 * period, period)
    with pytest.raises(measure.MeasureError):
        measure.ripple_pp(t, np.zeros_like(t), 3 * period, 4 * period, period)


def test_peak_to_peak_and_dip():
    t = np.linspace(0, 1e-6, 1001)
    current = 2e-3 * np.ones_like(t)
    current[500] = 1.9e-3
    assert measure.peak_to_peak(t, current, 0, 1e-6) == pytest.approx(0.1e-3)
    assert measure.worst_dip_pct(t, current, 0, 1e-6) == pytest.approx(5.0, rel=0.01)


# -----------------------------------------------------------------------------
# Static transfer
# -----------------------------------------------------------------------------

def test_nonlinearity_of_cube():
    # line through x^3 at -1 -0.5 0 0.5 1 has slope 0.85, worst residual 0.3
    x = np.array([-1, -0.5, 0, 0.5, 1.0])
    assert measure.nonlinearity_pct(x, x ** 3) == pytest.approx(100 * 0.3 / 1.7, rel=1e-6)


def test_nonlinearity_ignores_gain_and_offset():
    x = np.linspace(-20e-3, 20e-3, 21)
    assert measure.nonlinearity_pct(x, 1.65 - 10 * x) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_of_flat_transfer_fails():
    x = np.linspace(-1, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_pct(x, np.zeros(5))


# -----------------------------------------------------------------------------
# Frequency domain
# -----------------------------------------------------------------------------

def test_bandwidth_of_first_order():
    f = np.logspace(3, 8, 501)
    h = 10 / (1 + 1j * f / 300e3)
    assert measure.bandwidth(f, h) == pytest.approx(300e3, rel=0.01)


def test_middlebrook_with_loading():
    # driver gain a, output to load impedance ratio r: T = a / (1 + r)
    a, r = 100.0, 0.5
    assert measure.middlebrook(a + r, (a + 1) / r) == pytest.approx(a / (1 + r))


def test_phase_margin_of_two_pole_loop():
    # 1000 / ((1 + jf/1k)(1 + jf/1M)): unity near 0.786 MHz, 51.9 deg
    f = np.logspace(2, 9, 2001)
    loop = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))
    ugf, margin = measure.phase_margin(f, loop)
    assert ugf == pytest.approx(0.786e6, rel=0.01)
    assert margin == pytest.approx(51.9, abs=0.3)


def test_phase_margin_of_positive_feedback_fails():
    f = np.logspace(2, 9, 201)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, -1000 / (1 + 1j * f / 1e3))


# -----------------------------------------------------------------------------
# Worst of two phases, in both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("narrow", ["ac_a.txt", "ac_b.txt"])
def test_ac_takes_the_narrower_phase(tmp_path, narrow):
    f = np.logspace(3, 8, 401)
    for name in ("ac_a.txt", "ac_b.txt"):
        corner = 200e3 if name == narrow else 400e3
        h = 10 / (1 + 1j * f / corner)
        write_table(tmp_path / name, f, h.real, h.imag)
    figures = measure.figures_ac(str(tmp_path))
    assert figures["bw_khz"] == pytest.approx(200, rel=0.01)


@pytest.mark.parametrize("weak", ["loop_a.txt", "loop_b.txt"])
def test_loop_takes_the_smaller_margin(tmp_path, weak):
    f = np.logspace(2, 9, 1001)
    for name in ("loop_a.txt", "loop_b.txt"):
        second = 1e6 if name == weak else 10e6
        loop = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / second))
        # ideal break: voltage ratio is the loop gain, current ratio is huge
        write_table(tmp_path / name, f, loop.real, loop.imag,
                    np.full_like(f, 1e12), np.zeros_like(f))
    figures = measure.figures_loop(str(tmp_path), "loop")
    assert figures["pm_deg"] == pytest.approx(51.9, abs=0.5)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_dc_averages_both_phases(tmp_path, order):
    field = np.linspace(-20e-3, 20e-3, 41)
    bow = [0.002 * (field / 20e-3) ** 2, -0.002 * (field / 20e-3) ** 2]
    write_table(tmp_path / "dc_a.txt", field, 1.65 + 10 * field + bow[order[0]])
    write_table(tmp_path / "dc_b.txt", field, 1.65 + 10 * field + bow[order[1]])
    assert measure.figures_dc(str(tmp_path))["nonlinearity_pct"] == pytest.approx(0, abs=1e-6)


def test_main_fails_without_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "step"]) == 1
    assert measure.main(["measure.py", "nonsense"]) == 2


# -----------------------------------------------------------------------------
# Start-up and headroom
# -----------------------------------------------------------------------------

def test_startup_time_of_first_order_rise():
    t = np.linspace(0, 25e-6, 50001)
    v = 1.65 * (1 - np.exp(-t / 2e-6))
    # within 10 mV of 1.65 V once 1.65 exp(-t/tau) < 10 mV, about 10.2 us,
    # plus the half period by which the average lags
    settled = measure.startup_time(t, v, band=10e-3, drift_limit=1e-3)
    assert settled == pytest.approx(2e-6 * math.log(165) + 0.125e-6, rel=0.02)


def test_startup_time_of_a_record_starting_after_zero():
    # a record that starts at 1.25 ps, sampled unevenly
    steps = np.resize([0.3e-9, 0.5e-9, 0.7e-9], 50000)
    t = 1.25e-12 + np.concatenate(([0.0], np.cumsum(steps)))
    v = 1.65 * (1 - np.exp(-t / 2e-6))
    settled = measure.startup_time(t, v, band=10e-3, drift_limit=1e-3)
    assert settled == pytest.approx(2e-6 * math.log(165) + 0.125e-6, rel=0.02)


def test_startup_window_more_than_a_step_before_the_record_fails():
    # the window 2 us before the end starts half a step, then two steps, before the record
    t = 1.25e-12 + np.linspace(0, 2.2495e-6, 2250)
    assert measure.startup_time(t, 1.65 + 0 * t, band=10e-3, drift_limit=1e-3) == pytest.approx(t[0] + 0.25e-6)
    t = 1.25e-12 + np.linspace(0, 2.248e-6, 2249)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(t, 1.65 + 0 * t, band=10e-3, drift_limit=1e-3)


def test_startup_still_drifting_reports_the_record():
    t = np.linspace(0, 25e-6, 50001)
    v = 1.65 + 1e3 * t
    assert measure.startup_time(t, v, band=10e-3, drift_limit=1e-3) == pytest.approx(25e-6)


def startup_record(tmp_path, out, iplate, op_line):
    t = np.linspace(0, 25e-6, 25001)
    write_table(tmp_path / "startup.txt", t, out(t), iplate(t))
    (tmp_path / "startup_op.txt").write_text(op_line)
    for held in ("low", "high"):
        write_table(tmp_path / f"wake_{held}.txt", *wake_record(lambda a, t: 1.65 + 0 * t,
                                                                lambda a, t: 1.7e-3 + 0 * t))
    return measure.figures_startup(str(tmp_path))["settle_us"]


def test_startup_settles_onto_the_operating_point(tmp_path):
    settled = startup_record(tmp_path, lambda t: 1.65 + 0.2 * np.exp(-t / 2e-6),
                             lambda t: 1.7e-3 * (1 - np.exp(-t / 1e-6)), "1.65 1.7e-3")
    # 0.2 exp(-t/tau) < 10 mV after tau ln 20, plus half a period of averaging
    assert settled == pytest.approx(2 * math.log(20) + 0.125, rel=0.03)


def test_startup_flat_at_vref_fails(tmp_path):
    # a channel that never started: OUT held at VREF by its load, no plate current
    settled = startup_record(tmp_path, lambda t: 1.65 + 0 * t, lambda t: 0 * t, "1.72 1.7e-3")
    assert settled == pytest.approx(25.0)


def test_startup_current_off_by_three_percent_fails(tmp_path):
    settled = startup_record(tmp_path, lambda t: 1.65 + 0 * t, lambda t: 1.75e-3 + 0 * t, "1.65 1.7e-3")
    assert settled == pytest.approx(25.0)


def test_startup_out_off_by_two_mt_fails_either_side(tmp_path):
    for out_op in ("1.67", "1.63"):
        settled = startup_record(tmp_path, lambda t: 1.65 + 0 * t, lambda t: 1.7e-3 + 0 * t,
                                 f"{out_op} 1.7e-3")
        assert settled == pytest.approx(25.0)


def test_startup_operating_point_garbled(tmp_path):
    for line in ("1.65", "1.65 abc", "1.65 nan", ""):
        with pytest.raises(measure.MeasureError):
            startup_record(tmp_path, lambda t: 1.65 + 0 * t, lambda t: 1.7e-3 + 0 * t, line)


def test_startup_operating_point_missing(tmp_path):
    t = np.linspace(0, 25e-6, 101)
    write_table(tmp_path / "startup.txt", t, 1.65 + 0 * t, 1.7e-3 + 0 * t)
    with pytest.raises(measure.MeasureError):
        measure.figures_startup(str(tmp_path))


def wake_record(out, iplate, release=0.5e-6, stop=21.5e-6):
    t = np.linspace(0, stop, int(round(stop / 2e-9)) + 1)
    after = np.clip(t - release, 0, None)
    pd = np.where(t < release, 3.3, 0.0)
    return t, out(after, t), iplate(after, t), pd


def test_wake_time_of_first_order_recovery():
    t, out, iplate, pd = wake_record(lambda a, t: 1.65 + 0.2 * np.exp(-a / 2e-6),
                                     lambda a, t: 1.7e-3 + 0 * t)
    wake = measure.wake_time(t, out, iplate, pd, 1.65, 1.7e-3, band=10e-3, drift_limit=1e-3)
    # 0.2 exp(-a/tau) < 10 mV after tau ln 20, plus half a period of averaging
    assert wake == pytest.approx(2e-6 * math.log(20) + 0.125e-6, rel=0.03)


def test_wake_time_waits_for_the_plate_current():
    # OUT is at once in band, the current reaches 98% after tau ln 50
    t, out, iplate, pd = wake_record(lambda a, t: 1.65 + 0 * t,
                                     lambda a, t: 1.7e-3 * (1 - np.exp(-a / 1e-6)))
    wake = measure.wake_time(t, out, iplate, pd, 1.65, 1.7e-3, band=10e-3, drift_limit=1e-3)
    assert wake == pytest.approx(1e-6 * math.log(50) + 0.125e-6, rel=0.03)


def test_wake_time_counts_from_the_release():
    for release in (0.5e-6, 3e-6):
        t, out, iplate, pd = wake_record(lambda a, t: 1.65 + 0.2 * np.exp(-a / 2e-6),
                                         lambda a, t: 1.7e-3 + 0 * t, release=release, stop=release + 21e-6)
        wake = measure.wake_time(t, out, iplate, pd, 1.65, 1.7e-3, band=10e-3, drift_limit=1e-3)
        assert wake == pytest.approx(2e-6 * math.log(20) + 0.125e-6, rel=0.03)


def test_wake_time_away_from_the_operating_point_reports_the_record():
    # either side of OUT, and a current 3% low
    for out_op, current_op in ((1.67, 1.7e-3), (1.63, 1.7e-3), (1.65, 1.753e-3)):
        t, out, iplate, pd = wake_record(lambda a, t: 1.65 + 0 * t, lambda a, t: 1.7e-3 + 0 * t)
        wake = measure.wake_time(t, out, iplate, pd, out_op, current_op, band=10e-3, drift_limit=1e-3)
        assert wake == pytest.approx(21e-6, rel=1e-3)


def test_wake_time_of_a_drifting_output_reports_the_record():
    t, out, iplate, pd = wake_record(lambda a, t: 1.65 + 1e3 * (a - 21e-6), lambda a, t: 1.7e-3 + 0 * t)
    wake = measure.wake_time(t, out, iplate, pd, 1.65, 1.7e-3, band=10e-3, drift_limit=1e-3)
    assert wake == pytest.approx(21e-6, rel=1e-3)


def test_wake_time_short_record_or_no_release_fails():
    t, out, iplate, pd = wake_record(lambda a, t: 1.65 + 0 * t, lambda a, t: 1.7e-3 + 0 * t, stop=15e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(t, out, iplate, pd, 1.65, 1.7e-3, band=10e-3, drift_limit=1e-3)
    t, out, iplate, pd = wake_record(lambda a, t: 1.65 + 0 * t, lambda a, t: 1.7e-3 + 0 * t)
    for stuck in (3.3 + 0 * t, 0 * t, 3.3 - pd):
        with pytest.raises(measure.MeasureError):
            measure.wake_time(t, out, iplate, stuck, 1.65, 1.7e-3, band=10e-3, drift_limit=1e-3)


def test_wake_tables_give_the_slower_run_in_either_order(tmp_path):
    fast = lambda a, t: 1.65 + 0.2 * np.exp(-a / 1e-6)
    slow = lambda a, t: 1.65 + 0.2 * np.exp(-a / 3e-6)
    current = lambda a, t: 1.7e-3 + 0 * t
    t = np.linspace(0, 25e-6, 25001)
    write_table(tmp_path / "startup.txt", t, 1.65 + 0 * t, 1.7e-3 + 0 * t)
    (tmp_path / "startup_op.txt").write_text("1.65 1.7e-3")
    for low, high in ((fast, slow), (slow, fast)):
        for name, out in (("low", low), ("high", high)):
            rt, rout, riplate, rpd = wake_record(out, current)
            write_table(tmp_path / f"wake_{name}.txt", rt, rout, riplate, rpd)
        wake = measure.figures_startup(str(tmp_path))["wake_us"]
        assert max(wake) == pytest.approx(3 * math.log(20) + 0.125, rel=0.03)
        assert min(wake) == pytest.approx(math.log(20) + 0.125, rel=0.03)


def test_wake_table_missing_or_garbled_fails(tmp_path):
    t = np.linspace(0, 25e-6, 25001)
    write_table(tmp_path / "startup.txt", t, 1.65 + 0 * t, 1.7e-3 + 0 * t)
    (tmp_path / "startup_op.txt").write_text("1.65 1.7e-3")
    rt, rout, riplate, rpd = wake_record(lambda a, t: 1.65 + 0 * t, lambda a, t: 1.7e-3 + 0 * t)
    write_table(tmp_path / "wake_low.txt", rt, rout, riplate, rpd)
    with pytest.raises(measure.MeasureError):
        measure.figures_startup(str(tmp_path))
    write_table(tmp_path / "wake_high.txt", rt, rout, riplate)
    with pytest.raises(measure.MeasureError):
        measure.figures_startup(str(tmp_path))


def staircase(knee_current, knee_gain, corner=3.0, stop=26e-6):
    step = 2e-6
    t = np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1)
    level = np.minimum((t / step).astype(int), int(round(stop / step)) - 1)
    supply = corner + 0.3 - 0.05 * level
    field = np.where((t % step) < step / 2, 10e-3, -10e-3)
    current = 2e-3 * np.where(supply > knee_current, 1.0, 1 - 0.2 * (knee_current - supply))
    gain = 0.234 * np.where(supply > knee_gain, 1.0, 1 - 0.2 * (knee_gain - supply))
    return t, supply, field, current, gain * field


def test_headroom_margins_known_knees():
    # 1% loss 50 mV below each knee
    t, supply, field, current, hall = staircase(2.80, 2.90)
    margin_current, margin_gain = measure.headroom_margins(supply, field, current, hall, 3.0, t=t)
    assert margin_current == pytest.approx(250, abs=10)
    assert margin_gain == pytest.approx(150, abs=10)


def test_headroom_margins_other_order():
    t, supply, field, current, hall = staircase(2.90, 2.80)
    margin_current, margin_gain = measure.headroom_margins(supply, field, current, hall, 3.0, t=t)
    assert margin_current == pytest.approx(150, abs=10)
    assert margin_gain == pytest.approx(250, abs=10)


def test_headroom_negative_margin():
    t, supply, field, current, hall = staircase(3.2, 2.0)
    margin_current, _ = measure.headroom_margins(supply, field, current, hall, 3.0, t=t)
    assert margin_current == pytest.approx(-150, abs=10)


def test_headroom_record_ending_at_its_last_level():
    # 24 us + 2 us lies above 26 us by rounding; the record's end serves
    t, supply, field, current, hall = staircase(2.80, 2.90)
    assert 24e-6 + 2e-6 > t[-1]
    assert measure.headroom_margins(supply, field, current, hall, 3.0, t=t)[0] == pytest.approx(
        250, abs=10)


def test_headroom_record_short_of_its_last_level_fails():
    t, supply, field, current, hall = staircase(2.80, 2.90)
    short = t <= 25.7e-6
    with pytest.raises(measure.MeasureError):
        measure.headroom_margins(supply[short], field[short], current[short], hall[short], 3.0,
                                 t=t[short])


def test_headroom_without_field_steps_fails():
    t, supply, _, current, hall = staircase(2.8, 2.8)
    with pytest.raises(measure.MeasureError):
        measure.headroom_margins(supply, np.zeros_like(t), current, hall, 3.0, t=t)


# -----------------------------------------------------------------------------
# Noise contributors
# -----------------------------------------------------------------------------

def write_raw(path, vectors):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors, 1)]
    lines += ["Values:", " 0\t1.0e+05"] + [f"\t{value:.9e}" for value in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


NOISE = {
    "onoise_spectrum": 1e-6,
    "onoise.m.xdut.xa.xm1.msky130_fd_pr__nfet_g5v0d10v5": 3e-9,
    "onoise.m.xdut.xa.xm1.msky130_fd_pr__nfet_g5v0d10v5.1overf": 2.9e-9,
    "onoise_r.xdut.xr1.rbody": 3e-9,
    "onoise_r.xdut.xr1.rbody_thermal": 3e-9,
    "onoise_r.xdut.xr1.rhead": 4e-9,
    "onoise_rb0": 1e-9,
}


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "n.raw", NOISE)
    vectors = measure.read_raw(str(tmp_path / "n.raw"))
    assert vectors["onoise_r.xdut.xr1.rhead"] == pytest.approx(4e-9)
    assert vectors["frequency"] == pytest.approx(1e5)


def test_raw_garbled_and_missing(tmp_path):
    (tmp_path / "bad.raw").write_text("Title: test\nNo. Variables: 2\nVariables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "bad.raw"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "none.raw"))


def test_noise_contributors_sum_a_resistor_and_skip_partials():
    ranked, _ = measure.noise_contributors(NOISE, out_gain=10.0, s2_gain=1.0, count=3)
    # body and head of one resistor add in power: 5 nV, a tenth at S2
    assert ranked[0] == ("xdut.xr1", pytest.approx(0.5e-9))
    assert ranked[1] == ("xdut.xa.xm1", pytest.approx(0.3e-9))
    assert ranked[2] == ("rb0", pytest.approx(0.1e-9))


def test_noise_contributors_other_order():
    vectors = dict(NOISE)
    vectors["onoise.m.xdut.xa.xm1.msky130_fd_pr__nfet_g5v0d10v5"] = 6e-9
    ranked, _ = measure.noise_contributors(vectors, out_gain=10.0, s2_gain=1.0, count=2)
    assert [name for name, _ in ranked] == ["xdut.xa.xm1", "xdut.xr1"]


def test_noise_contributors_set_a_nan_device_apart():
    vectors = dict(NOISE)
    vectors["onoise.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5"] = float("nan")
    ranked, not_finite = measure.noise_contributors(vectors, out_gain=10.0, s2_gain=1.0, count=2)
    assert [name for name, _ in ranked] == ["xdut.xr1", "xdut.xa.xm1"]
    assert not_finite == ["xdut.xsw"]
    with pytest.raises(measure.MeasureError):
        measure.noise_contributors({"onoise_rb0": float("nan")}, out_gain=1.0, s2_gain=1.0)


def test_noise_contributors_refuse_bad_gain_or_no_devices():
    with pytest.raises(measure.MeasureError):
        measure.noise_contributors(NOISE, out_gain=0.0, s2_gain=1.0)
    with pytest.raises(measure.MeasureError):
        measure.noise_contributors({"onoise_spectrum": 1e-6}, out_gain=1.0, s2_gain=1.0)


# -----------------------------------------------------------------------------
# Second-order section and Fourier component
# -----------------------------------------------------------------------------

def low_pass(f, f0, q):
    s = 1j * f / f0
    return 51.0 / (1 + s / q + s ** 2)


def test_section_fit_known():
    f = np.logspace(3, 7, 161)
    f0, q = measure.second_order_fit(f, low_pass(f, 300e3, 0.72))
    assert f0 == pytest.approx(300e3, rel=1e-3)
    assert q == pytest.approx(0.72, rel=1e-3)


def test_section_fit_low_q():
    f = np.logspace(3, 7, 161)
    f0, q = measure.second_order_fit(f, low_pass(f, 300e3, 0.36))
    assert q == pytest.approx(0.36, rel=1e-3)


def test_section_fit_rejects_high_pass():
    f = np.logspace(3, 7, 161)
    with pytest.raises(measure.MeasureError):
        measure.second_order_fit(f, 1j * f / 300e3 / (1 + 1j * f / 300e3))


def test_section_fit_rejects_nan():
    f = np.logspace(3, 7, 161)
    response = low_pass(f, 300e3, 0.72)
    response[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.second_order_fit(f, response)


def test_section_bandwidth():
    assert measure.section_bandwidth(300e3, 1 / math.sqrt(2)) == pytest.approx(300e3)
    assert measure.section_bandwidth(300e3, 0.5) < measure.section_bandwidth(300e3, 0.7)


def test_section_figures(tmp_path):
    f = np.logspace(3, 7, 161)
    response = low_pass(f, 250e3, 0.8)
    write_table(tmp_path / "section.txt", f, response.real, response.imag)
    figures = measure.figures_section(str(tmp_path))
    assert figures["f0_khz"] == pytest.approx(250, rel=1e-3)
    assert figures["fit_bw_khz"] == pytest.approx(figures["bw_khz"], rel=2e-3)


def test_section_figures_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.figures_section(str(tmp_path))


def test_fundamental_of_sine_uneven():
    t = np.sort(np.random.default_rng(1).uniform(0, 500e-9, 4000))
    t = np.concatenate([[0.0], t, [500e-9]])
    v = 1.0 + 2.0 * np.sin(2 * math.pi * 4e6 * t + 0.3)
    assert measure.fundamental(t, v, 0, 500e-9, 4e6) == pytest.approx(2.0, rel=1e-3)


def test_fundamental_of_square():
    t = np.linspace(0, 1e-6, 20001)
    v = np.where((t * 4e6) % 1 < 0.5, 1.0, -1.0)
    assert measure.fundamental(t, v, 0, 1e-6, 4e6) == pytest.approx(4 / math.pi, rel=1e-3)


def test_fundamental_empty_window():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(t, t, 2e-6, 3e-6, 4e6)


# -----------------------------------------------------------------------------
# Saturation margins
# -----------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_saturation(path, rows):
    lines = ["phase device vds vdsat"] + [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_saturation_known_answer(tmp_path):
    shutil.copy(os.path.join(CASES, "saturation.txt"), tmp_path / "saturation.txt")
    figures = measure.figures_saturation(str(tmp_path))
    assert figures["margin_a_mv"] == pytest.approx(-13.328, abs=1e-3)
    assert figures["margin_b_mv"] == pytest.approx(-13.328, abs=1e-3)
    assert figures["margin_mv"] == pytest.approx(-13.328, abs=1e-3)


def test_saturation_names_the_worst(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "saturation.txt"), tmp_path / "saturation.txt")
    measure.figures_saturation(str(tmp_path))
    printed = capsys.readouterr().out
    assert "phase a, smallest margin on xdrive.xmicp" in printed
    assert "phase b, smallest margin on xdrive.xmicp" in printed


@pytest.mark.parametrize("worst_first", [True, False])
def test_saturation_worst_device_in_both_orders(tmp_path, worst_first):
    devices = [("a", "xlow", 0.15, 0.10), ("a", "xhigh", 0.90, 0.10),
               ("b", "xhigh", 0.90, 0.10), ("b", "xlow", 0.15, 0.10)]
    if not worst_first:
        devices.reverse()
    write_saturation(tmp_path / "saturation.txt", devices)
    figures = measure.figures_saturation(str(tmp_path))
    assert figures["margin_a_mv"] == pytest.approx(50)
    assert figures["margin_b_mv"] == pytest.approx(50)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_saturation_worse_phase_in_both_orders(tmp_path, worse):
    other = "b" if worse == "a" else "a"
    write_saturation(tmp_path / "saturation.txt",
                     [(worse, "xone", 0.30, 0.25), (other, "xone", 0.40, 0.25)])
    figures = measure.figures_saturation(str(tmp_path))
    assert figures[f"margin_{worse}_mv"] == pytest.approx(50)
    assert figures[f"margin_{other}_mv"] == pytest.approx(150)
    assert figures["margin_mv"] == pytest.approx(50)


def test_saturation_backwards_device_is_negative(tmp_path):
    write_saturation(tmp_path / "saturation.txt",
                     [("a", "xone", -0.5, 0.29), ("b", "xone", 0.5, 0.29)])
    figures = measure.figures_saturation(str(tmp_path))
    assert figures["margin_a_mv"] == pytest.approx(-790)
    assert figures["margin_mv"] == pytest.approx(-790)


def test_saturation_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.figures_saturation(str(tmp_path))


@pytest.mark.parametrize("text", [
    "",
    "a xone 0.5 0.2\nb xone 0.5 0.2\n",
    "phase device vds vdsat\na xone unread\nb xone 0.5 0.2\n",
    "phase device vds vdsat\na xone 0.5 abc\nb xone 0.5 0.2\n",
    "phase device vds vdsat\na xone nan 0.2\nb xone 0.5 0.2\n",
    "phase device vds vdsat\na xone 0.5 0.2\nc xone 0.5 0.2\n",
    "phase device vds vdsat\na xone 0.5 0.2\n",
    "phase device vds vdsat\na xone 0.5 0.2\na xone 0.6 0.2\nb xone 0.5 0.2\n",
    "phase device vds vdsat\na xone 0.5 -0.2\nb xone 0.5 0.2\n",
    "phase device vds vdsat\na xone 0.5 0.2 0.1\nb xone 0.5 0.2\n",
])
def test_saturation_garbled(tmp_path, text):
    (tmp_path / "saturation.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.figures_saturation(str(tmp_path))


def test_saturation_run_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "saturation"]) == 1
