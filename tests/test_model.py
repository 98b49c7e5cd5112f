# ============================================================================
# test_model.py  -  column model in Icarus: levels and noise
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

PARAMETERS = {"GAIN_1": 0.99, "GAIN_4": 3.96, "GAIN_8": 7.92, "VREF": 0.45,
              "SHIFT": 1.1, "OFFSET": -7.6e-3, "TAU_NS": 100.0,
              "EARLY_LEAD_NS": 30.0, "NOISE_UV": 160.0}

# The model's update is exact for a held target at any step, so a 5 ns step
# only delays when an edge takes effect, and keeps the long runs short.
STEP_NS = 5.0


def run(tmp_path, levels, noise_on=False, gain_code=2, seed=1, **changes):
    path = tmp_path / "levels.txt"
    model_bench.write_levels(path, [{"col_reset": reset, "col_signal": signal}
                                    for reset, signal in levels], "a test")
    rows = model_bench.run_model(ROOT, tmp_path, "model", dict(PARAMETERS, **changes), path,
                                 noise_on=noise_on, seed=seed, gain_code=gain_code,
                                 step_ns=STEP_NS)
    assert [row["row"] for row in rows] == list(range(len(levels)))
    return rows


def quiet(count, reset=2.2, step=0.05):
    return [(reset, reset - step)] * (count + 1)


# ----------------------------------------------------------------------------
# Levels at sample_sig
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain_code, gain", [(2, "GAIN_8"), (1, "GAIN_4"), (0, "GAIN_1")])
def test_phi2_level_is_the_transfer(tmp_path, gain_code, gain):
    steps = [0.0, 0.0, 0.03, 0.11]
    rows = run(tmp_path, [(2.2 + 0.01 * k, 2.2 + 0.01 * k - step) for k, step in enumerate(steps)],
               gain_code=gain_code)
    base = PARAMETERS["VREF"] + PARAMETERS["SHIFT"] + PARAMETERS["OFFSET"]
    for row, step in zip(rows[1:], steps[1:]):
        assert row["out"] == pytest.approx(base + PARAMETERS[gain] * step, abs=1e-7)


def test_reset_is_held_from_phi1(tmp_path):
    # a falling column reads positive, a rising one negative
    rows = run(tmp_path, [(2.2, 2.2), (2.2, 2.15), (2.2, 2.25)])
    base = PARAMETERS["VREF"] + PARAMETERS["SHIFT"] + PARAMETERS["OFFSET"]
    assert rows[1]["out"] == pytest.approx(base + 7.92 * 0.05, abs=1e-7)
    assert rows[2]["out"] == pytest.approx(base - 7.92 * 0.05, abs=1e-7)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def spread_uv(rows, gain):
    return 1e6 * model_bench.noise_spread(np.array([row["out"] for row in rows[1:]]), gain)


def test_noise_off_gives_no_spread(tmp_path):
    rows = run(tmp_path, quiet(200))
    outputs = [row["out"] for row in rows[1:]]
    assert max(outputs) - min(outputs) < 1e-12


def test_noise_at_gain_8_matches_its_parameter(tmp_path):
    count = 2000
    rows = run(tmp_path, quiet(count), noise_on=True)
    bound = model_bench.noise_bound(count)
    assert bound < 0.1
    assert spread_uv(rows, PARAMETERS["GAIN_8"]) == pytest.approx(PARAMETERS["NOISE_UV"], rel=bound)


def test_noise_is_input_referred_at_gain_1(tmp_path):
    count = 1000
    rows = run(tmp_path, quiet(count), noise_on=True, gain_code=0, NOISE_UV=400.0)
    assert spread_uv(rows, PARAMETERS["GAIN_1"]) == pytest.approx(
        400.0, rel=model_bench.noise_bound(count))


def test_noise_follows_its_seed(tmp_path):
    first = [row["out"] for row in run(tmp_path, quiet(20), noise_on=True, seed=3)]
    again = [row["out"] for row in run(tmp_path, quiet(20), noise_on=True, seed=3)]
    other = [row["out"] for row in run(tmp_path, quiet(20), noise_on=True, seed=4)]
    assert first == again
    assert first != other


def test_noise_bound_is_tight_enough_for_a_factor_of_two():
    assert model_bench.noise_bound(2000) < 0.1
    assert model_bench.noise_bound(1000) == pytest.approx(4.0 / math.sqrt(1998))


# ----------------------------------------------------------------------------
# Faults of the run
# ----------------------------------------------------------------------------

def test_missing_level_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(ROOT, tmp_path, "model", PARAMETERS, tmp_path / "none.txt")


def test_garbled_level_file_fails(tmp_path):
    (tmp_path / "levels.txt").write_text("0 2.2 2.2 0\n1 2.2 volts 0\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(ROOT, tmp_path, "model", PARAMETERS, tmp_path / "levels.txt")


def test_parameter_that_is_not_finite_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        run(tmp_path, quiet(2), GAIN_8=float("nan"))


# ----------------------------------------------------------------------------
# Records on a short run
# ----------------------------------------------------------------------------

def bench_run(folder):
    values = {"gain_8": 7.92, "gain_4": 3.96, "gain_1": 0.99, "offset_mv": -7.6,
              "shift_mv": 1100.0, "tau_ns": 100.0, "noise_uv": 160.0,
              "early_lead_ns": 30.0, "vref_v": 0.45}
    folder.mkdir()
    model_bench.write_parameters(folder / "model_parameters.txt", values, "tt")
    model_bench.write_levels(folder / "ramp_rows.txt",
                             [{"col_reset": 2.2, "col_signal": 2.2 - 0.0156 * k, "out": 1.6}
                              for k in range(3)], "a test")
    return folder


def test_linearity_record_of_a_linear_model(tmp_path, capsys):
    model_bench.linearity(bench_run(tmp_path / "run"), tmp_path / "work", count=20)
    figures = model_bench.parse_figures(capsys.readouterr().out,
                                        ["levels", "input_span_mv", "inl_pct"], "record")
    assert figures["levels"] == 20
    assert figures["input_span_mv"] == pytest.approx(1e3 / 7.92, rel=1e-5)
    assert figures["inl_pct"] < 1e-4


def test_noise_record_writes_its_histogram(tmp_path, capsys):
    model_bench.noise_record(bench_run(tmp_path / "run"), tmp_path / "noise.png", count=300)
    figures = model_bench.parse_figures(capsys.readouterr().out, ["rows", "rms_uv"], "record")
    assert figures["rows"] == 300
    assert figures["rms_uv"] == pytest.approx(160.0, rel=model_bench.noise_bound(300))
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_records_without_a_bench_run_fail(tmp_path):
    with pytest.raises(model_bench.BenchError, match="make model"):
        model_bench.linearity(tmp_path / "absent", tmp_path / "work", count=20)
    with pytest.raises(model_bench.BenchError, match="make model"):
        model_bench.noise_record(tmp_path / "absent", tmp_path / "noise.png", count=20)
