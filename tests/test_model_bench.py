# ============================================================================
# test_model_bench.py  -  known-answer tests of the model bench figures
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
from cds import RecordError  # noqa: E402

ROW = 4e-6


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def cds_record(inputs, gain=7.9, base=1.54, shift=1.1, col_reset=2.2, strobe=False):
    """Rows of a CDS record: phi1 for 1 us, col steps at 1.1 us, out in phi2."""
    times = np.arange(0.0, ROW * len(inputs) + 0.2e-6, 5e-9)
    phi1 = np.zeros_like(times)
    sample_sig = np.zeros_like(times)
    col = np.full_like(times, col_reset)
    out = np.full_like(times, 0.45 + shift)
    for index, step in enumerate(inputs):
        start = 0.2e-6 + index * ROW
        phi1[(times >= start) & (times < start + 1e-6)] = 1.8
        sample_sig[(times >= start + 3.8e-6) & (times < start + 3.85e-6)] = 1.8
        col[(times >= start + 1.1e-6) & (times < start + ROW)] = col_reset - step
        out[(times >= start + 1.8e-6) & (times < start + ROW)] = base + gain * step
    record = {"time": times, "v(phi1)": phi1, "v(col)": col, "v(out)": out,
              "v(ota_out)": out - shift}
    if strobe:
        record["v(sample_sig)"] = sample_sig
    return record


# ----------------------------------------------------------------------------
# Rows and levels
# ----------------------------------------------------------------------------

def test_rows_sample_at_phi1_fall_and_strobe():
    record = cds_record([0.0, 0.05, 0.1], strobe=True)
    instants = model_bench.row_instants(record, strobe="v(sample_sig)")
    assert [round(row["start"] * 1e6, 2) for row in instants] == [0.2, 4.2, 8.2]
    assert instants[1]["reset_at"] == pytest.approx(5.2e-6, abs=5e-9)
    assert instants[1]["sample_at"] == pytest.approx(8.0e-6, abs=5e-9)
    rows = model_bench.row_levels(record, instants, ota="v(ota_out)")
    assert rows[2]["col_reset"] == pytest.approx(2.2)
    assert rows[2]["col_signal"] == pytest.approx(2.1)
    assert rows[2]["out"] == pytest.approx(1.54 + 0.79)
    assert rows[2]["out_reset"] - rows[2]["ota_reset"] == pytest.approx(1.1)


def test_rows_without_strobe_sample_after_the_start():
    instants = model_bench.row_instants(cds_record([0.0, 0.05]))
    assert instants[0]["sample_at"] - instants[0]["start"] == pytest.approx(3.9e-6)


def test_a_row_without_its_strobe_fails():
    record = cds_record([0.0, 0.05], strobe=True)
    record["v(sample_sig)"][record["time"] > 4.1e-6] = 0.0
    with pytest.raises(RecordError):
        model_bench.row_instants(record, strobe="v(sample_sig)")


def test_a_missing_vector_fails():
    record = cds_record([0.0, 0.05])
    del record["v(out)"]
    with pytest.raises(RecordError):
        model_bench.row_levels(record, model_bench.row_instants(record))


# ----------------------------------------------------------------------------
# Two-point gain, offset and shift
# ----------------------------------------------------------------------------

def two_rows(inputs, gain, base, shift):
    record = cds_record(inputs, gain=gain, base=base, shift=shift)
    return model_bench.row_levels(record, model_bench.row_instants(record), ota="v(ota_out)")


def test_two_point_known_answer():
    first, second = two_rows([0.0, 0.125], gain=7.9, base=1.54, shift=1.1)
    gain, offset, shift = model_bench.two_point(first, second, 0.45)
    assert gain == pytest.approx(7.9, rel=1e-9)
    assert shift == pytest.approx(1.1, abs=1e-9)
    assert offset == pytest.approx(1.54 - 0.45 - 1.1, abs=1e-9)


def test_two_point_in_either_order_and_sign():
    first, second = two_rows([0.125, 0.0], gain=3.95, base=1.5, shift=1.0)
    gain, offset, _ = model_bench.two_point(first, second, 0.45)
    assert gain == pytest.approx(3.95, rel=1e-9)
    assert offset == pytest.approx(0.05, abs=1e-9)
    first, second = two_rows([0.0, 0.125], gain=-7.9, base=1.54, shift=1.1)
    assert model_bench.two_point(first, second, 0.45)[0] == pytest.approx(-7.9, rel=1e-9)


def test_two_point_with_equal_inputs_fails():
    first, second = two_rows([0.05, 0.05], gain=7.9, base=1.54, shift=1.1)
    with pytest.raises(RecordError):
        model_bench.two_point(first, second, 0.45)


# ----------------------------------------------------------------------------
# Time constant
# ----------------------------------------------------------------------------

def step_response(tau, delay=20e-9, step=1.0, slew_to=0.0):
    """A step of one time constant after a delay, optionally slewing first
    at 5 V/us until the residue is slew_to."""
    times = np.arange(0.0, 4e-6, 5e-9)
    begin = 1e-6
    knee = begin + delay + (1.0 - slew_to) * abs(step) / 5e6 if slew_to else begin + delay
    left = slew_to if slew_to else 1.0
    values = np.full_like(times, 1.5)
    ramp = (times > begin + delay) & (times <= knee)
    values[ramp] = 1.5 + np.sign(step) * 5e6 * (times[ramp] - begin - delay)
    after = times > knee
    values[after] = 1.5 + step * (1 - left * np.exp(-(times[after] - knee) / tau))
    return times, values, begin


def test_time_constant_known_answer():
    times, values, begin = step_response(100e-9)
    tau = model_bench.time_constant(times, values, begin, 1.5, 2.5)
    assert tau == pytest.approx(100e-9, rel=1e-3)
    times, values, begin = step_response(50e-9)
    assert model_bench.time_constant(times, values, begin, 1.5, 2.5) == pytest.approx(50e-9, rel=1e-3)


def test_time_constant_of_a_falling_step_and_after_slewing():
    times, values, begin = step_response(80e-9, step=-1.0)
    assert model_bench.time_constant(times, values, begin, 1.5, 0.5) == pytest.approx(80e-9, rel=1e-3)
    # slewing ends above the fitted span
    times, values, begin = step_response(80e-9, slew_to=0.4)
    assert model_bench.time_constant(times, values, begin, 1.5, 2.5) == pytest.approx(80e-9, rel=1e-2)


def test_time_constant_fails_without_decay():
    times = np.arange(0.0, 4e-6, 5e-9)
    with pytest.raises(RecordError):
        model_bench.time_constant(times, np.full_like(times, 1.5), 1e-6, 1.5, 2.5)
    with pytest.raises(RecordError):
        model_bench.time_constant(times, np.full_like(times, 1.5), 1e-6, 1.5, 1.52)


# ----------------------------------------------------------------------------
# Early lead
# ----------------------------------------------------------------------------

def lead_record(phi1e_fall, sin_fall):
    times = np.arange(0.0, 8e-6, 1e-9)
    phi1e = np.where((times > 4.2e-6) & (times < phi1e_fall), 3.3, 0.0)
    switch = np.where((times > 4.2e-6) & (times < sin_fall), 3.3, 0.0)
    return {"time": times, "v(xcol.phi1e)": phi1e, "v(xcol.sin)": switch}


def test_early_lead_known_answer():
    lead = model_bench.early_lead(lead_record(5.2e-6, 5.231e-6), 4.1e-6)
    assert lead == pytest.approx(31e-9, abs=1e-9)


def test_sin_opening_first_fails():
    with pytest.raises(RecordError):
        model_bench.early_lead(lead_record(5.231e-6, 5.2e-6), 4.1e-6)


# ----------------------------------------------------------------------------
# Ramp error
# ----------------------------------------------------------------------------

def rows(outs):
    return [{"row": index + 1, "out": out} for index, out in enumerate(outs)]


def test_ramp_error_picks_the_worst_row_either_way():
    transistor = rows([1.5, 1.6, 1.7])
    error, worst = model_bench.ramp_error(transistor, rows([1.5012, 1.6, 1.7003]))
    assert (error, worst) == (pytest.approx(1.2e-3), 1)
    error, worst = model_bench.ramp_error(transistor, rows([1.5003, 1.6, 1.6988]))
    assert (error, worst) == (pytest.approx(1.2e-3), 3)


def test_ramp_error_counts_a_model_below_and_above():
    transistor = rows([1.5, 1.6])
    assert model_bench.ramp_error(transistor, rows([1.498, 1.6]))[0] == pytest.approx(2e-3)
    assert model_bench.ramp_error(transistor, rows([1.502, 1.6]))[0] == pytest.approx(2e-3)


def test_ramp_error_needs_the_same_rows():
    with pytest.raises(model_bench.BenchError):
        model_bench.ramp_error(rows([1.5, 1.6]), rows([1.5]))
    with pytest.raises(model_bench.BenchError):
        model_bench.ramp_error([], [])


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_levels_round_trip(tmp_path):
    levels = [{"col_reset": 2.2, "col_signal": 2.2 - 0.01 * k, "out": 1.5 + 0.079 * k}
              for k in range(4)]
    model_bench.write_levels(tmp_path / "rows.txt", levels, "a test")
    rows_read = model_bench.read_levels(tmp_path / "rows.txt")
    assert [row["row"] for row in rows_read] == [0, 1, 2, 3]
    assert rows_read[3]["col_signal"] == pytest.approx(2.17)
    assert rows_read[3]["out"] == pytest.approx(1.737)


@pytest.mark.parametrize("text", ["0 2.2 2.1\n", "0 2.2 2.1 x\n", "1 2.2 2.1 1.5\n",
                                  "0 2.2 2.1 1.5 9\n", "0 2.2 nan 1.5\n", "# only a comment\n"])
def test_garbled_levels_fail(tmp_path, text):
    (tmp_path / "rows.txt").write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_levels(tmp_path / "rows.txt")


def test_missing_levels_fail(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_levels(tmp_path / "none.txt")


def test_parameters_round_trip_and_missing_run(tmp_path):
    values = {name: 1.0 + index for index, name in enumerate(model_bench.PARAMETER_NAMES)}
    model_bench.write_parameters(tmp_path / "model_parameters.txt", values, "tt")
    assert model_bench.read_parameters(tmp_path) == pytest.approx(values)
    with pytest.raises(model_bench.BenchError, match="make model"):
        model_bench.read_parameters(tmp_path / "absent")


def test_garbled_parameters_fail(tmp_path):
    (tmp_path / "model_parameters.txt").write_text("gain_8 = x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_parameters(tmp_path)
    (tmp_path / "model_parameters.txt").write_text("gain_8 = 7.9\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_parameters(tmp_path)


def test_csv_holds_both_outputs(tmp_path):
    transistor = [{"row": 1, "col_reset": 2.2, "col_signal": 2.19, "out": 1.6}]
    model = [{"row": 1, "out": 1.6004}]
    model_bench.write_csv(tmp_path / "m.csv", transistor, model)
    lines = (tmp_path / "m.csv").read_text().splitlines()
    assert lines[0] == "row,col_reset_v,col_signal_v,transistor_out_v,model_out_v"
    assert lines[1] == "1,2.2,2.19,1.6,1.6004"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def project(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "part.spice").write_text("* part\nr1 a 0 1k\n.param gain_code1 = 1\n")
    (tmp_path / "bench" / "top.spice").write_text(
        "top - title\n.include bench/part.spice\nv1 a 0 1\n"
        "a1 [x] [y] m\n.model m d_cosim sim_args=[\"$ROOT/build/rtl/s.vvp\"]\n"
        ".save v(a)\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n")
    return tmp_path


def test_deck_inlines_includes_and_root(tmp_path):
    root = project(tmp_path)
    deck = model_bench.bench_deck(root, "bench/top.spice", "new - title", "/h.spice", "/n.spice",
                                  {"gain_code1": 0}, model_bench.record_outputs("x", ["v(a)"]))
    lines = deck.splitlines()
    assert lines[:3] == ["new - title", ".include /h.spice", ".include /n.spice"]
    assert "r1 a 0 1k" in lines and ".param gain_code1 = 0" in lines
    assert f"{root}/build/rtl/s.vvp" in deck and "$ROOT" not in deck
    assert lines.count(".control") == 1 and "set num_threads=1" in lines
    assert "top - title" not in deck and lines[-1] == ".end"
    assert any(line.startswith(".option reltol") for line in lines)


def test_deck_faults_fail(tmp_path):
    root = project(tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.bench_deck(root, "bench/top.spice", "t", "/h", "/n", {"absent": 1})
    with pytest.raises(model_bench.BenchError):
        model_bench.bench_deck(root, "bench/none.spice", "t", "/h", "/n")
    (root / "bench" / "top.spice").write_text("t\n.include bench/gone.spice\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.bench_deck(root, "bench/top.spice", "t", "/h", "/n")
    (root / "bench" / "top.spice").write_text("t\nr1 a 0 1\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.bench_deck(root, "bench/top.spice", "t", "/h", "/n", outputs=[".end"])


def test_failed_measure_fails_the_run(tmp_path):
    deck = ("fail - a measure that fails\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.control\n"
            "set num_threads=1\nrun\nmeas tran x {}\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError, match="failed"):
        model_bench.run_ngspice(deck.format("when v(a)=5 rise=1"), tmp_path, "fail")
    model_bench.run_ngspice(deck.format("find v(a) at=5n"), tmp_path, "pass")


def test_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Plot input
# ----------------------------------------------------------------------------

def test_plot_reads_the_bench_csv(tmp_path):
    import plot_model
    transistor = [{"row": k, "col_reset": 2.2, "col_signal": 2.2 - 0.0156 * k, "out": 1.6 + 0.12 * k}
                  for k in (1, 2)]
    model = [{"row": k, "out": 1.6 + 0.12 * k + 1e-4} for k in (1, 2)]
    model_bench.write_csv(tmp_path / "m.csv", transistor, model)
    rows = plot_model.read_rows(tmp_path / "m.csv")
    assert rows[1]["model_out_v"] - rows[1]["transistor_out_v"] == pytest.approx(1e-4)
    assert plot_model.main([str(tmp_path / "m.csv"), str(tmp_path / "m.png")]) == 0
    assert (tmp_path / "m.png").is_file()


@pytest.mark.parametrize("text", ["", "row,out\n1,2\n", "row,col_reset_v,col_signal_v,"
                                  "transistor_out_v,model_out_v\n1,2.2,2.1,x,1.6\n"])
def test_plot_rejects_a_garbled_csv(tmp_path, text):
    import plot_model
    (tmp_path / "m.csv").write_text(text)
    assert plot_model.main([str(tmp_path / "m.csv"), str(tmp_path / "m.png")]) == 1
    assert plot_model.main([str(tmp_path / "none.csv"), str(tmp_path / "m.png")]) == 1
