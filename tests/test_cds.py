# ============================================================================
# test_cds.py  -  known-answer tests of the CDS figures
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cds  # noqa: E402

ROW = 4e-6


def write_record(path, inputs, gain=8.0, bow=0.0, phi1_high=1.8, falling=False,
                 offset=0.45, col_reset=2.1):
    """A record of len(inputs) rows whose output is gain * input (+ bow)."""
    times = np.arange(0.0, ROW * len(inputs) + 1e-6, 10e-9)
    phi1 = np.zeros_like(times)
    col = np.full_like(times, col_reset)
    out = np.full_like(times, offset)
    for index, step in enumerate(inputs):
        start = 0.2e-6 + index * ROW
        inside = (times >= start) & (times < start + 1.0e-6)
        phi1[inside] = phi1_high
        signal = (times >= start + 1.1e-6) & (times < start + ROW)
        col[signal] = col_reset - step
        phase2 = (times >= start + 1.8e-6) & (times < start + ROW)
        normal = step / 0.125 - 0.5
        out[phase2] = offset + gain * step + bow * (1 - 4 * normal ** 2)
    if falling:
        phi1 = phi1_high - phi1
    with open(path, "w") as handle:
        handle.write("time v(phi1) v(col) v(ota_out)\n")
        for row in zip(times, phi1, col, out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


RAMP = [0.125 * k / 8 for k in range(9)]


def figures(kind, path, capsys):
    status = cds.main([kind, str(path)])
    text = capsys.readouterr().out
    values = dict(line.split(" = ") for line in text.strip().splitlines())
    return status, {key: float(value) for key, value in values.items()}


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

def test_ideal_ramp_reads_nine_steps(tmp_path, capsys):
    status, values = figures("ramp", write_record(tmp_path / "r.dat", RAMP), capsys)
    assert status == 0
    assert values["steps_read"] == 9
    assert values["inl_pct"] < 1e-3
    assert values["col_reset_v"] == pytest.approx(2.1)
    assert values["col_lowest_v"] == pytest.approx(2.1 - 0.125)


def test_half_gain_misses_steps(tmp_path, capsys):
    _, values = figures("ramp", write_record(tmp_path / "r.dat", RAMP, gain=4.0), capsys)
    assert values["steps_read"] < 9


def test_inverted_output_reads_no_steps_but_the_first(tmp_path, capsys):
    _, values = figures("ramp", write_record(tmp_path / "r.dat", RAMP, gain=-8.0), capsys)
    assert values["steps_read"] == 1


def test_known_bow_gives_its_inl(tmp_path, capsys):
    # a parabola of 8 mV over nine even steps: its best line sits 7/12 of
    # the peak away from the ends, so 4.67 mV or 0.467% of 1.0 V
    _, values = figures("ramp", write_record(tmp_path / "r.dat", RAMP, bow=0.008), capsys)
    assert values["inl_pct"] == pytest.approx(0.8 * 7 / 12, rel=0.01)
    _, doubled = figures("ramp", write_record(tmp_path / "r.dat", RAMP, bow=0.016), capsys)
    assert doubled["inl_pct"] == pytest.approx(2 * values["inl_pct"], rel=0.05)


def test_falling_phi1_edges_shift_the_samples(tmp_path, capsys):
    # rows taken from the wrong edge of phi1 sample the wrong instants
    _, values = figures("ramp", write_record(tmp_path / "r.dat", RAMP, falling=True), capsys)
    assert values.get("steps_read", 0) < 9 or values["col_reset_v"] != pytest.approx(2.1)


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def test_gain_error_known_answer(tmp_path, capsys):
    path = write_record(tmp_path / "g.dat", [0.0, 0.125], gain=8.0 * 0.99)
    _, values = figures("gain", path, capsys)
    assert values["error_pct"] == pytest.approx(1.0, abs=1e-3)


def test_gain_error_is_a_magnitude_both_ways(tmp_path, capsys):
    low = figures("gain", write_record(tmp_path / "a.dat", [0.0, 0.125], gain=7.84), capsys)[1]
    high = figures("gain", write_record(tmp_path / "b.dat", [0.0, 0.125], gain=8.16), capsys)[1]
    assert low["error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert high["error_pct"] == pytest.approx(2.0, abs=1e-3)


def test_pedestal_is_not_gain(tmp_path, capsys):
    path = write_record(tmp_path / "g.dat", [0.0, 0.125], gain=8.0, offset=0.50)
    assert figures("gain", path, capsys)[1]["error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_equal_inputs_fail(tmp_path, capsys):
    assert cds.main(["gain", str(write_record(tmp_path / "g.dat", [0.05, 0.05]))]) == 1


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def modes_record(path, gains=(1, 4, 8)):
    """Three blocks of a flush row (a bright leftover) and a nine-step ramp."""
    steps, row_gains = [], []
    for gain in gains:
        ramp = [k / (8 * gain) for k in range(9)]
        steps += [0.3] + ramp
        row_gains += [gain] * 10
    times = np.arange(0.0, ROW * len(steps) + 1e-6, 10e-9)
    phi1 = np.zeros_like(times)
    col = np.full_like(times, 2.1)
    out = np.full_like(times, 0.45)
    for index, (step, gain) in enumerate(zip(steps, row_gains)):
        start = 0.2e-6 + index * ROW
        phi1[(times >= start) & (times < start + 1e-6)] = 1.8
        col[(times >= start + 1.1e-6) & (times < start + ROW)] = 2.1 - step
        out[(times >= start + 1.8e-6) & (times < start + ROW)] = min(0.45 + gain * step, 3.0)
    with open(path, "w") as handle:
        handle.write("time v(phi1) v(col) v(ota_out)\n")
        for row in zip(times, phi1, col, out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_modes_count_each_gain_and_skip_flush_rows(tmp_path, capsys):
    _, values = figures("modes", modes_record(tmp_path / "m.dat"), capsys)
    assert values["steps_read"] == 27
    assert values["steps_read_gain1"] == values["steps_read_gain4"] == 9
    assert values["col_lowest_v"] == pytest.approx(2.1 - 1.0, abs=1e-6)


def test_modes_block_at_the_wrong_gain_is_not_read(tmp_path, capsys):
    _, values = figures("modes", modes_record(tmp_path / "m.dat", gains=(1, 8, 8)), capsys)
    assert values["steps_read_gain4"] < 9
    assert values["steps_read_gain8"] == 9
    assert values["steps_read"] < 27


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    assert cds.main(["ramp", str(tmp_path / "none.dat")]) == 1


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "r.dat", RAMP)
    text = path.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    assert cds.main(["ramp", str(path)]) == 1


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "r.dat", RAMP[:3])
    assert cds.main(["ramp", str(path)]) == 1


def test_missing_vector_fails(tmp_path):
    path = write_record(tmp_path / "r.dat", RAMP)
    text = path.read_text().replace("v(ota_out)", "v(other)", 1)
    path.write_text(text)
    assert cds.main(["ramp", str(path)]) == 1


# ----------------------------------------------------------------------------
# Gain pins changed with skewed bits
# ----------------------------------------------------------------------------

def skew_record(path, gains, invalid=(), step=0.0625, hold=0.43):
    """Rows whose output rises from the hold level by gain * step in phi2.

    The first of gains is the settling row, which is not read."""
    times = np.arange(0.0, ROW * len(gains) + 1e-6, 10e-9)
    phi1 = np.zeros_like(times)
    col = np.full_like(times, 2.1)
    out = np.full_like(times, hold)
    flag = np.zeros_like(times)
    for index, gain in enumerate(gains):
        start = 0.2e-6 + index * ROW
        phi1[(times >= start) & (times < start + 1.0e-6)] = 1.8
        row = (times >= start) & (times < start + ROW)
        col[row & (times >= start + 1.1e-6)] = 2.1 - step
        out[row & (times >= start + 1.8e-6)] = hold + gain * step
        if index in invalid:
            flag[row] = 1.8
    with open(path, "w") as handle:
        handle.write("time v(phi1) v(col) v(ota_out) v(gain_invalid)\n")
        for sample_row in zip(times, phi1, col, out, flag):
            handle.write(" ".join(f"{value:.9e}" for value in sample_row) + "\n")
    return path


def skew_figures(path, allowed, capsys):
    status = cds.main(["skew", str(path)] + allowed)
    text = capsys.readouterr().out
    values = dict(line.split(" = ") for line in text.strip().splitlines())
    return status, {key: float(value) for key, value in values.items()}


ALLOWED = ["4", "4", "4,8", "8", "8"]


def test_skew_old_or_new_gain_reads_no_third(tmp_path, capsys):
    for middle in (4, 8):
        path = skew_record(tmp_path / f"s{middle}.dat", [8, 4, 4, middle, 8, 8])
        status, values = skew_figures(path, ALLOWED, capsys)
        assert status == 0
        assert values["third_gain_rows"] == 0
        assert values["gain_row3"] == pytest.approx(middle, rel=1e-3)
        assert values["invalid_rows"] == 0


def test_skew_order_of_the_allowed_gains_does_not_matter(tmp_path, capsys):
    path = skew_record(tmp_path / "s.dat", [8, 4, 4, 1, 8, 8])
    _, forward = skew_figures(path, ["4", "4", "4,8", "8", "8"], capsys)
    _, backward = skew_figures(path, ["4", "4", "8,4", "8", "8"], capsys)
    assert forward["third_gain_rows"] == backward["third_gain_rows"] == 1


def test_skew_third_gain_and_half_gain_are_caught(tmp_path, capsys):
    for wrong in (1, 2, 16):
        path = skew_record(tmp_path / f"w{wrong}.dat", [8, 4, 4, wrong, 8, 8])
        _, values = skew_figures(path, ALLOWED, capsys)
        assert values["third_gain_rows"] == 1


def test_skew_inverted_output_is_a_third_gain(tmp_path, capsys):
    path = skew_record(tmp_path / "n.dat", [8, 4, 4, -4, 8, 8])
    _, values = skew_figures(path, ALLOWED, capsys)
    assert values["third_gain_rows"] == 1


def test_skew_settling_row_is_not_read(tmp_path, capsys):
    path = skew_record(tmp_path / "f.dat", [1, 4, 4, 4, 8, 8], invalid=(0,))
    _, values = skew_figures(path, ALLOWED, capsys)
    assert values["third_gain_rows"] == 0
    assert values["invalid_rows"] == 0


def test_skew_counts_rows_with_gain_invalid(tmp_path, capsys):
    path = skew_record(tmp_path / "i.dat", [8, 4, 4, 4, 8, 8], invalid=(5,))
    _, values = skew_figures(path, ALLOWED, capsys)
    assert values["invalid_rows"] == 1


@pytest.mark.parametrize("allowed", [["4", "4", "4,x", "8", "8"], ["4", "4", "2", "8", "8"],
                                     ["4", "8"], []])
def test_skew_garbled_or_mismatched_gain_list_fails(tmp_path, capsys, allowed):
    path = skew_record(tmp_path / "g.dat", [8, 4, 4, 4, 8, 8])
    assert cds.main(["skew", str(path)] + allowed) == 1


def test_skew_missing_flag_vector_fails(tmp_path):
    path = write_record(tmp_path / "r.dat", [0.0625] * 6)
    assert cds.main(["skew", str(path)] + ALLOWED) == 1


# ----------------------------------------------------------------------------
# Supply rejection from sampled rows
# ----------------------------------------------------------------------------

def psrr_record(path, errors, ripple=10e-3, hold_errors=None, supply=True):
    """Eleven rows; row k reads errors[k] at the output in phi2, vdda ripples."""
    times = np.arange(0.0, ROW * len(errors) + 1e-6, 10e-9)
    phi1 = np.zeros_like(times)
    col = np.full_like(times, 2.2)
    out = np.full_like(times, 1.5)
    vdda = 3.3 + ripple * np.sin(2 * np.pi * 100e3 * times)
    for index, error in enumerate(errors):
        start = 0.2e-6 + index * ROW
        phi1[(times >= start) & (times < start + 1.0e-6)] = 1.8
        row = (times >= start) & (times < start + ROW)
        if hold_errors is not None:
            out[row & (times >= start + 1.0e-6)] = 1.5 + hold_errors[index]
        out[row & (times >= start + 1.8e-6)] = 1.5 + error
    names = ["time", "v(phi1)", "v(vdda)", "v(col)", "v(out)"]
    columns = [times, phi1, vdda, col, out]
    if not supply:
        names.pop(2)
        columns.pop(2)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for sample_row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in sample_row) + "\n")
    return path


def test_psrr_known_spread_gives_its_rejection(tmp_path, capsys):
    # Reads alternate by +-0.8 mV at the output: 100 uV rms at the input at
    # gain 8, against 7.07 mV rms of ripple, which is 36.99 dB.
    errors = [0.0] + [0.8e-3 * (-1) ** k for k in range(10)]
    path = psrr_record(tmp_path / "p.dat", errors)
    status, values = figures("psrr", path, capsys)
    assert status == 0
    assert values["spread_uv_rms"] == pytest.approx(100.0, rel=0.01)
    assert values["rejection_db"] == pytest.approx(36.99, abs=0.05)


def test_psrr_twice_the_spread_is_6_db_less(tmp_path, capsys):
    errors = [0.0] + [0.8e-3 * (-1) ** k for k in range(10)]
    _, single = figures("psrr", psrr_record(tmp_path / "a.dat", errors), capsys)
    _, double = figures("psrr", psrr_record(tmp_path / "b.dat", [2 * e for e in errors]), capsys)
    assert single["rejection_db"] - double["rejection_db"] == pytest.approx(6.02, abs=0.05)


def test_psrr_hold_read_counts_the_hold_apart(tmp_path, capsys):
    errors = [0.0] + [0.8e-3 * (-1) ** k for k in range(10)]
    path = psrr_record(tmp_path / "h.dat", errors, hold_errors=[e / 2 for e in errors])
    _, values = figures("psrr", path, capsys)
    assert values["rejection_db"] == pytest.approx(36.99, abs=0.05)
    assert values["hold_read_spread_uv_rms"] == pytest.approx(50.0, rel=0.01)


def test_psrr_settling_row_is_not_read(tmp_path, capsys):
    errors = [0.5] + [0.8e-3 * (-1) ** k for k in range(10)]
    _, values = figures("psrr", psrr_record(tmp_path / "s.dat", errors), capsys)
    assert values["rejection_db"] == pytest.approx(36.99, abs=0.05)


def test_psrr_without_spread_or_ripple_fails(tmp_path):
    flat = psrr_record(tmp_path / "f.dat", [0.0] * 11)
    assert cds.main(["psrr", str(flat)]) == 1
    errors = [0.0] + [0.8e-3 * (-1) ** k for k in range(10)]
    still = psrr_record(tmp_path / "n.dat", errors, ripple=0.0)
    assert cds.main(["psrr", str(still)]) == 1


def test_psrr_missing_supply_vector_fails(tmp_path):
    errors = [0.0] + [0.8e-3 * (-1) ** k for k in range(10)]
    path = psrr_record(tmp_path / "m.dat", errors, supply=False)
    assert cds.main(["psrr", str(path)]) == 1
