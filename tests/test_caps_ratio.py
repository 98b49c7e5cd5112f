# ============================================================================
# test_caps_ratio.py  -  known-answer tests of the array ratio errors
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import caps_ratio  # noqa: E402

UNIT = 125e-15
FREQUENCY = (1e3, 1e4, 1e5)
IDEAL = {"cin": 8, "ota_out": 1, "c2b": 1, "c2c": 2, "c2d": 4}

# Sections switched onto ota_out at each gain, the rest onto sum
SELECTED = {8: (), 4: ("c2b",), 1: ("c2b", "c2c", "c2d")}


def between(units, coupling, first, second):
    if second == "sum":
        return units[first]
    return coupling.get((first, second), 0.0) + coupling.get((second, first), 0.0)


def effective(units, coupling, selected, side):
    """Units of charge into sum per volt on cin (c1) or on ota_out (c2)."""
    on_sum = ["sum"] + [name for name in ("c2b", "c2c", "c2d") if name not in selected]
    driven = ["cin"] if side == "c1" else ["ota_out", *selected]
    return sum(between(units, coupling, first, second)
               for first in driven for second in on_sum)


def write(path, units, coupling=None, selected=None, conductance=0.0,
          slope=0.0, skip=()):
    """Record of pure capacitors, each gain state in turn."""
    coupling = coupling or {}
    selected = {**SELECTED, **(selected or {})}
    names = [f"{side}_g{gain}" for gain in caps_ratio.GAINS for side in ("c1", "c2")]
    names = [name for name in names if name not in skip]
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"re_{n} im_{n}" for n in names) + "\n")
        for frequency in FREQUENCY:
            values = [frequency]
            for name in names:
                side, gain = name.split("_g")
                size = effective(units, coupling, selected[int(gain)], side)
                omega = 2 * math.pi * frequency
                susceptance = omega * size * UNIT * (1 + slope * frequency / 1e5)
                values += [conductance * susceptance, susceptance]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")
    return path


def run(path, capsys):
    status = caps_ratio.main([str(path)])
    lines = capsys.readouterr().out.strip().splitlines()
    return status, {k: float(v) for k, v in (line.split(" = ") for line in lines)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_array_has_no_error(tmp_path, capsys):
    status, values = run(write(tmp_path / "c.dat", IDEAL), capsys)
    assert status == 0
    assert values["c1_g8_ff"] == pytest.approx(1000.0, rel=1e-6)
    assert values["c2_g8_ff"] == pytest.approx(125.0, rel=1e-6)
    assert values["c2_g4_ff"] == pytest.approx(250.0, rel=1e-6)
    assert values["c2_g1_ff"] == pytest.approx(1000.0, rel=1e-6)
    assert values["ratio_error_pct"] < 1e-6


def test_one_percent_on_c2a_known_answer(tmp_path, capsys):
    units = dict(IDEAL, ota_out=1.01)
    status, values = run(write(tmp_path / "c.dat", units), capsys)
    assert status == 0
    assert values["error_g8_pct"] == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-4)
    assert values["error_g4_pct"] == pytest.approx(100 * (1 - 2 / 2.01), rel=1e-4)
    assert values["error_g1_pct"] == pytest.approx(100 * (1 - 8 / 8.01), rel=1e-4)
    assert values["ratio_error_pct"] == pytest.approx(values["error_g8_pct"])


def test_factor_of_two_on_c1(tmp_path, capsys):
    status, values = run(write(tmp_path / "c.dat", dict(IDEAL, cin=16)), capsys)
    assert status == 0
    for gain in caps_ratio.GAINS:
        assert values[f"error_g{gain}_pct"] == pytest.approx(100.0, rel=1e-4)


def test_c2c_unit_in_c2b_is_caught(tmp_path, capsys):
    units = dict(IDEAL, c2b=2, c2c=1)
    status, values = run(write(tmp_path / "c.dat", units), capsys)
    assert status == 0
    assert values["error_g8_pct"] < 1e-6
    assert values["error_g1_pct"] < 1e-6
    assert values["ratio_error_pct"] == pytest.approx(100 / 3, rel=1e-4)


def test_section_left_on_sum_is_caught(tmp_path, capsys):
    path = write(tmp_path / "c.dat", IDEAL, selected={4: ()})
    status, values = run(path, capsys)
    assert status == 0
    assert values["c2_g4_ff"] == pytest.approx(125.0, rel=1e-6)
    assert values["error_g8_pct"] < 1e-6
    assert values["error_g1_pct"] < 1e-6
    assert values["ratio_error_pct"] == pytest.approx(100.0, rel=1e-4)


def test_coupling_counts_only_where_the_gain_puts_it(tmp_path, capsys):
    # c2b on sum at gain 8 only, c2d on sum at gains 8 and 4
    coupling = {("c2b", "ota_out"): 0.1, ("cin", "c2d"): 0.4}
    status, values = run(write(tmp_path / "c.dat", IDEAL, coupling), capsys)
    assert status == 0
    assert values["c2_g8_ff"] == pytest.approx(1.1 * 125.0, rel=1e-6)
    assert values["c1_g4_ff"] == pytest.approx(8.4 * 125.0, rel=1e-6)
    assert values["c1_g1_ff"] == pytest.approx(1000.0, rel=1e-6)
    assert values["error_g8_pct"] == pytest.approx(100 * (1 - 8.4 / 8.8), rel=1e-4)
    assert values["error_g4_pct"] == pytest.approx(5.0, rel=1e-4)
    assert values["error_g1_pct"] < 1e-6
    assert values["ratio_error_pct"] == pytest.approx(5.0, rel=1e-4)


def test_swapped_input_and_feedback_is_caught(tmp_path, capsys):
    units = dict(IDEAL, cin=1, ota_out=8)
    status, values = run(write(tmp_path / "c.dat", units), capsys)
    assert status == 0
    assert values["error_g8_pct"] == pytest.approx(100 * (1 - 1 / 64), rel=1e-4)


@pytest.mark.parametrize("units, worst", [
    (dict(IDEAL, ota_out=1.02), "error_g8_pct"),
    (dict(IDEAL, c2d=4.2), "error_g1_pct"),
])
def test_worst_gain_is_taken_in_both_orders(tmp_path, capsys, units, worst):
    status, values = run(write(tmp_path / "c.dat", units), capsys)
    assert status == 0
    others = [v for k, v in values.items() if k.startswith("error_") and k != worst]
    assert values[worst] > max(others) + 0.5
    assert values["ratio_error_pct"] == values[worst]


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path, capsys):
    assert caps_ratio.main([str(tmp_path / "absent.dat")]) == 1


@pytest.mark.parametrize("name", ["c1_g8", "c2_g4", "c2_g1"])
def test_missing_state_fails(tmp_path, capsys, name):
    assert run(write(tmp_path / "c.dat", IDEAL, skip=(name,)), capsys)[0] == 1


def test_garbled_record_fails(tmp_path, capsys):
    path = write(tmp_path / "c.dat", IDEAL)
    text = path.read_text().splitlines()
    text[2] = text[2].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    assert run(path, capsys)[0] == 1


def test_negative_capacitance_fails(tmp_path, capsys):
    assert run(write(tmp_path / "c.dat", dict(IDEAL, ota_out=-1)), capsys)[0] == 1


def test_conducting_group_fails(tmp_path, capsys):
    assert run(write(tmp_path / "c.dat", IDEAL, conductance=0.2), capsys)[0] == 1


def test_frequency_dependent_group_fails(tmp_path, capsys):
    assert run(write(tmp_path / "c.dat", IDEAL, slope=0.01), capsys)[0] == 1
