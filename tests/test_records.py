# -----------------------------------------------------------------------------
# test_records.py : spreads, draws and trim failures of the model records
# -----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from model import records, runner
from trim import procedure

# a round gain for the known answers of the spreads
TYPICAL_FILE = os.path.join(os.path.dirname(__file__), "cases", "model_typical.params")
PARAMETERS = dict(runner.read_parameters(TYPICAL_FILE), preamp_gain=50.0)

# bench, log, figure, values of samples 1 to 4
SAMPLES = [
    ("offset", "run.log", "untrimmed_mt", [1.0, -1.0, 3.0, -3.0]),
    ("ofsdac", "post.log", "step_mt", [0.30, 0.32, 0.30, 0.32]),
    ("biasdac", "post.log", "step_pct", [1.00, 1.02, 0.98, 1.00]),
    ("biasdac", "post.log", "stage_ua", [340.0, 346.0, 352.0, 346.0]),
    ("trim", "command.log", "sens_untrimmed_mv_per_mt", [10.0, 10.4, 9.6, 10.0]),
]


def write_samples(spec, corner="tt", samples=SAMPLES):
    for bench, log, name, values in samples:
        for number, value in enumerate(values, 1):
            folder = spec / bench / f"{corner}_sample_{number}"
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / log, "a") as handle:
                handle.write(f"Doing analysis at TEMP = 27.000000\n{name} = {value}\n")


class LinearSource:
    """A channel with the trim codes' nominal steps and the draw's offset."""

    def __init__(self, parameters, workdir):
        self.offset_mv = 1e3 * parameters["preamp_gain"] * parameters["offset_v"]
        self.vref = parameters["vref"]

    def read(self, field_mt, bias, ofs):
        sens = 10.4 * procedure.bias_scale(bias) / procedure.bias_scale(16)
        return self.vref + 1e-3 * (self.offset_mv + sens * field_mt + procedure.OFS_STEP_MV * (ofs - 32))


class RailSource(LinearSource):
    def read(self, field_mt, bias, ofs):
        return 5.0


LIMITS = {"sensitivity": (9.7, 10.3, "mV/mT"), "offset_27c": (-0.25, 0.25, "mT")}


# -----------------------------------------------------------------------------
# Sigmas from sample logs
# -----------------------------------------------------------------------------

def test_sample_sigma_known_answer(tmp_path):
    write_samples(tmp_path)
    values = records.sample_values(str(tmp_path / "offset"), "tt", "run.log", "untrimmed_mt")
    assert list(values) == [1.0, -1.0, 3.0, -3.0]
    mean, sigma, count = records.spread(values)
    assert (mean, count) == (0.0, 4)
    assert sigma == pytest.approx(math.sqrt(20 / 3))


def test_corner_spreads_known_answer(tmp_path):
    write_samples(tmp_path)
    sigmas, sources = records.corner_spreads(str(tmp_path), "tt", PARAMETERS)

    # 10 mV/mT over a gain of 50 is 0.2 mV at S2 a mT
    assert sigmas["offset_v"] == pytest.approx(math.sqrt(20 / 3) * 0.2e-3)
    assert sigmas["ofs_step_v"] == pytest.approx(3.1e-3 * np.std([0.30, 0.32, 0.30, 0.32], ddof=1) / 0.31)
    assert sigmas["bias_step"] == pytest.approx(0.01 * np.std([1.0, 1.02, 0.98, 1.0], ddof=1) / 1.0)

    current = np.std([340.0, 346.0, 352.0, 346.0], ddof=1) / 346.0
    sens = np.std([10.0, 10.4, 9.6, 10.0], ddof=1) / 10.0
    assert sigmas["plate_current_a"] == pytest.approx(1.7e-3 * current)
    assert sigmas["hall_gain_v_per_at"] == pytest.approx(117.0 * math.sqrt(sens ** 2 - current ** 2))
    assert sources["offset_v"][2][2] == 4


def test_sample_from_another_corner_is_not_read(tmp_path):
    write_samples(tmp_path)
    write_samples(tmp_path, "slow", [("offset", "run.log", "untrimmed_mt", [100.0, 200.0])])
    values = records.sample_values(str(tmp_path / "offset"), "tt", "run.log", "untrimmed_mt")
    assert values.size == 4 and values.max() == 3.0


@pytest.mark.parametrize("spoil", [
    lambda spec: (spec / "offset" / "tt_sample_2" / "run.log").unlink(),
    lambda spec: (spec / "offset" / "tt_sample_2" / "run.log").write_text("untrimmed_mt = nan\n"),
    lambda spec: (spec / "offset" / "tt_sample_2" / "run.log").write_text("untrimmed_mt = -0.7x\n"),
    lambda spec: (spec / "offset" / "tt_sample_2" / "run.log").write_text("ota_mt = 0.2\n"),
    lambda spec: (spec / "offset" / "tt_sample_2" / "run.log").write_text(
        "untrimmed_mt = 1.0\nuntrimmed_mt = 2.0\n"),
    lambda spec: (spec / "offset" / "tt_sample_3").rename(spec / "offset" / "tt_sample_7"),
])
def test_missing_or_garbled_log_fails(tmp_path, spoil):
    write_samples(tmp_path)
    spoil(tmp_path)
    with pytest.raises(records.RecordError):
        records.corner_spreads(str(tmp_path), "tt", PARAMETERS)


def test_missing_bench_or_corner_fails(tmp_path):
    write_samples(tmp_path)
    with pytest.raises(records.RecordError):
        records.corner_spreads(str(tmp_path), "fast", PARAMETERS)
    with pytest.raises(records.RecordError):
        records.sample_values(str(tmp_path / "chop"), "tt", "run.log", "untrimmed_mt")


def test_limits_come_from_the_specification():
    limits, corners = records.read_limits()
    assert limits["sensitivity"][:2] == (9.7, 10.3)
    assert limits["offset_27c"][:2] == (-0.25, 0.25)
    assert corners["slow"]["supply"] == 3.0 and corners["fast"]["vref"] == 1.8


# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------

def test_same_seed_gives_the_same_draws():
    sigmas = {name: 0.05 * abs(PARAMETERS[name]) + 1e-4 for name in records.DRAWN}
    first = records.draws(PARAMETERS, sigmas, 250, records.corner_seed("tt"))
    second = records.draws(PARAMETERS, sigmas, 250, records.corner_seed("tt"))
    other = records.draws(PARAMETERS, sigmas, 250, records.corner_seed("slow"))
    assert len(first) == 250
    assert first == second
    assert first != other
    assert all(draw["q"] == PARAMETERS["q"] for draw in first)
    offsets = np.array([draw["offset_v"] for draw in first])
    assert np.std(offsets) == pytest.approx(sigmas["offset_v"], rel=0.15)


def test_zero_draws_fails():
    with pytest.raises(records.RecordError):
        records.draws(PARAMETERS, {name: 0.0 for name in records.DRAWN}, 0, 1)


# -----------------------------------------------------------------------------
# Trim and its judgement
# -----------------------------------------------------------------------------

def test_failing_trim_is_a_listed_failure(tmp_path):
    corners = {"tt": {"parameters": PARAMETERS, "sigmas": {name: 0.0 for name in records.DRAWN},
                      "conditions": {"vref": 1.65, "supply": 3.3}}}
    good = records.trim_record(corners, LIMITS, count=3, workers=1, source=LinearSource, work=str(tmp_path))
    assert [result["draw"] for result in good] == [1, 2, 3]
    assert all(not result["reasons"] for result in good)
    assert good[0]["sens_mv_per_mt"] == pytest.approx(10.0, abs=0.06)

    bad = records.trim_record(corners, LIMITS, count=3, workers=1, source=RailSource, work=str(tmp_path))
    assert len(bad) == 3
    assert all("TrimError" in result["reasons"][0] for result in bad)
    assert records.trim_rows(bad, LIMITS)[0][-1] == "3 (3 errors)"
    assert len(records.failure_rows(bad)) == 3


@pytest.mark.parametrize("sens, offset, fails", [
    (10.0, 0.0, False), (9.69, 0.0, True), (10.31, 0.0, True),
    (10.0, 0.26, True), (10.0, -0.26, True), (9.7, -0.25, False),
])
def test_judge_both_limits_both_ways(sens, offset, fails):
    result = {"error": None, "sens_mv_per_mt": sens, "offset_mt": offset}
    assert bool(records.judge(result, LIMITS)) == fails


# -----------------------------------------------------------------------------
# Spectrum and linearity
# -----------------------------------------------------------------------------

def test_harmonics_known_answer():
    step = 0.25e-9
    t = step * np.arange(6000)
    out = 1.65 + 1e-3 * np.sin(2 * np.pi * 4e6 * t) + 0.5e-3 * np.cos(2 * np.pi * 8e6 * t + 0.3)
    frequency, amplitude = records.amplitude_spectrum(out, step)
    found = records.harmonic_amplitudes(frequency, amplitude)
    assert found[0] == pytest.approx(1e-3, rel=1e-6)
    assert found[1] == pytest.approx(0.5e-3, rel=1e-6)
    assert max(found[2:]) < 1e-12


def test_harmonic_off_the_bins_fails():
    step = 1e-9
    frequency, amplitude = records.amplitude_spectrum(np.sin(np.arange(1000) * 0.1), step)
    with pytest.raises(records.RecordError):
        records.harmonic_amplitudes(frequency, amplitude, fundamental=3.3e6)


def test_deviation_matches_the_nonlinearity_row():
    fields = np.linspace(-40.0, 40.0, 41)
    out = 1.65 + 1e-2 * fields + 2e-7 * fields ** 3
    deviation = records.deviation_pct(fields, out)
    assert np.abs(deviation).max() == pytest.approx(records.measure.nonlinearity_pct(fields, out))
    assert deviation[-1] > 0 > deviation[0]


def test_run_folder_named_from_build():
    assert records.relative("/elsewhere/clone/build/signoff/riesh/spec") == "build/signoff/riesh/spec"
    assert records.relative(os.path.join(records.ROOT, "build", "x")) == os.path.join("build", "x")
    assert records.relative("/no/such/folder") == "/no/such/folder"
