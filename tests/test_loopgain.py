# ============================================================================
# test_loopgain.py  -  known-answer tests of the phase margin
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(2, 10, 801)


def two_pole(a0, p1, p2):
    s = 1j * FREQUENCY
    return a0 / ((1 + s / p1) * (1 + s / p2))


def margin_of(a0, p1, p2):
    """Exact margin of a two-pole loop, by bisection on |T| = 1."""
    low, high = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(a0 / ((1 + 1j * mid / p1) * (1 + 1j * mid / p2))) > 1:
            low = mid
        else:
            high = mid
    return 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2))


def write(path, loops):
    names = " ".join(f"re_{name} im_{name}" for name in loops)
    with open(path, "w") as handle:
        handle.write(f"frequency {names}\n")
        for index, frequency in enumerate(FREQUENCY):
            values = [frequency]
            for loop in loops.values():
                values += [loop[index].real, loop[index].imag]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")
    return path


def run(path, capsys):
    status = loopgain.main([str(path)])
    lines = capsys.readouterr().out.strip().splitlines()
    return status, {k: float(v) for k, v in (line.split(" = ") for line in lines)}


def test_two_pole_margin_known_answer(tmp_path, capsys):
    status, values = run(write(tmp_path / "t.dat", {"a": two_pole(1e4, 1e3, 3e7)}), capsys)
    assert status == 0
    assert values["pm_a_deg"] == pytest.approx(margin_of(1e4, 1e3, 3e7), abs=0.2)


def test_worst_is_taken_in_both_orders(tmp_path, capsys):
    good, bad = two_pole(1e4, 1e3, 1e8), two_pole(1e4, 1e3, 5e6)
    first = run(write(tmp_path / "a.dat", {"a": good, "b": bad}), capsys)[1]
    second = run(write(tmp_path / "b.dat", {"a": bad, "b": good}), capsys)[1]
    worst = margin_of(1e4, 1e3, 5e6)
    assert first["phase_margin_deg"] == pytest.approx(worst, abs=0.3)
    assert second["phase_margin_deg"] == pytest.approx(worst, abs=0.3)


def test_second_pole_halved_drops_the_margin(tmp_path, capsys):
    base = run(write(tmp_path / "a.dat", {"a": two_pole(1e4, 1e3, 2e7)}), capsys)[1]
    half = run(write(tmp_path / "b.dat", {"a": two_pole(1e4, 1e3, 1e7)}), capsys)[1]
    assert half["pm_a_deg"] < base["pm_a_deg"] - 10


def test_positive_feedback_sign_fails(tmp_path, capsys):
    path = write(tmp_path / "t.dat", {"a": -two_pole(1e4, 1e3, 3e7)})
    assert run(path, capsys)[0] == 1


def test_no_crossing_fails(tmp_path, capsys):
    assert run(write(tmp_path / "t.dat", {"a": two_pole(0.5, 1e3, 3e7)}), capsys)[0] == 1


def test_missing_and_garbled_fail(tmp_path, capsys):
    assert run(tmp_path / "none.dat", capsys)[0] == 1
    path = write(tmp_path / "t.dat", {"a": two_pole(1e4, 1e3, 3e7)})
    path.write_text(path.read_text().replace("im_a", "xx_a", 1))
    assert run(path, capsys)[0] == 1


def test_configurations_from_two_files(tmp_path, capsys):
    first = write(tmp_path / "a.dat", {"a": two_pole(1e4, 1e3, 1e8)})
    second = write(tmp_path / "b.dat", {"b": two_pole(1e4, 1e3, 5e6)})
    status = loopgain.main([str(first), str(second)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert status == 0
    assert float(lines["phase_margin_deg"]) == pytest.approx(margin_of(1e4, 1e3, 5e6), abs=0.3)


def test_same_configuration_twice_fails(tmp_path, capsys):
    first = write(tmp_path / "a.dat", {"a": two_pole(1e4, 1e3, 1e8)})
    second = write(tmp_path / "b.dat", {"a": two_pole(1e4, 1e3, 5e6)})
    assert loopgain.main([str(first), str(second)]) == 1
