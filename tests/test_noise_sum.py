# ============================================================================
# test_noise_sum.py  -  known-answer tests of the noise sum
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_sum  # noqa: E402

MOS = "msky130_fd_pr__pfet_g5v0d10v5"
FREQUENCY = np.linspace(0.0, 1e8, 20001)


def write_raw(path, vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        lines.append(f" {point}\t{frequency:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in vectors]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def device(path, white, flicker=0.0):
    """A device total and its components, white plus a flat 'flicker' part."""
    total = np.full_like(FREQUENCY, math.hypot(white, flicker))
    return {
        f"onoise.m.{path}.{MOS}": total,
        f"onoise.m.{path}.{MOS}.id": np.full_like(FREQUENCY, white),
        f"onoise.m.{path}.{MOS}.1overf": np.full_like(FREQUENCY, flicker),
    }


def spectra(**groups):
    vectors = {}
    for path, (white, flicker) in groups.items():
        vectors.update(device(path.replace("_", "."), white, flicker))
    vectors["onoise_spectrum"] = np.full_like(FREQUENCY, 1e-9)
    return vectors


INFO = {"temp_c": 85.0, "c1_f": 1e-12, "c2_f": 0.125e-12, "gain_midband": 8.0}


def folder_with(tmp_path, phase1, phase2, info=INFO):
    write_raw(tmp_path / "noise_phi1.raw", phase1)
    write_raw(tmp_path / "noise_phi2.raw", phase2)
    (tmp_path / "noise_info.txt").write_text(
        "".join(f"{key} {value}\n" for key, value in info.items()))
    return tmp_path


def result(tmp_path, phase1, phase2, info=INFO):
    folder = folder_with(tmp_path, phase1, phase2, info)
    return noise_sum.terms(noise_sum.read_raw(folder / "noise_phi1.raw"),
                           noise_sum.read_raw(folder / "noise_phi2.raw"),
                           noise_sum.read_info(folder / "noise_info.txt"))


def plain(**override):
    base = {"xcol_xota_xm1": (0.0, 0.0), "xcol_xsink_xmo1": (0.0, 0.0),
            "xcol_xbuf_xmf": (0.0, 0.0)}
    base.update(override)
    return spectra(**base)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_white_ota_noise_in_phase1_is_input_referred_as_it_is(tmp_path):
    found = result(tmp_path, plain(xcol_xota_xm1=(1e-8, 0.0)), plain())
    assert found["reset_ota"] == pytest.approx(1e-8 * math.sqrt(1e8), rel=1e-6)


def test_phase2_terms_divide_by_the_midband_gain(tmp_path):
    found = result(tmp_path, plain(), plain(xcol_xota_xm1=(8e-8, 0.0)))
    assert found["ota_phi2"] == pytest.approx(1e-8 * math.sqrt(1e8), rel=1e-6)
    doubled = result(tmp_path, plain(), plain(xcol_xota_xm1=(8e-8, 0.0)),
                     dict(INFO, gain_midband=4.0))
    assert doubled["ota_phi2"] == pytest.approx(2 * found["ota_phi2"], rel=1e-6)


def test_cds_weight_doubles_white_power(tmp_path):
    found = result(tmp_path, plain(), plain(xcol_xsink_xmo1=(8e-8, 0.0)))
    assert found["sink"] == pytest.approx(math.sqrt(2) * 1e-8 * math.sqrt(1e8), rel=2e-3)


def test_cds_weight_cancels_slow_noise():
    frequency = np.array([0.0, 1e3, 2e3])
    assert np.all(noise_sum.cds_weight(frequency) < 4 * (math.pi * 2e3 * 2.8e-6) ** 2 * 1.01)


def test_flicker_and_thermal_parts_are_split(tmp_path):
    found = result(tmp_path, plain(xcol_xota_xm1=(3e-8, 4e-8)),
                   plain(xcol_xota_xm1=(0.0, 8e-8)))
    assert found["reset_ota"] == pytest.approx(3e-8 * math.sqrt(1e8), rel=1e-6)
    assert found["ota_phi2"] == pytest.approx(0.0, abs=1e-9)
    assert found["flicker"] == pytest.approx(math.sqrt(2) * 1e-8 * math.sqrt(1e8), rel=2e-3)


def test_switch_terms_are_kt_over_c(tmp_path):
    found = result(tmp_path, plain(), plain())
    kelvin = 85.0 + 273.15
    assert found["input_switch"] == pytest.approx(math.sqrt(1.380649e-23 * kelvin / 1e-12))
    assert found["reset_switch"] == pytest.approx(
        math.sqrt(1.380649e-23 * kelvin * 1.125e-12) / 1e-12)


def test_excluded_switch_may_be_nan(tmp_path):
    phase2 = plain()
    phase2.update(device("xcol.xsw.xmnrst", float("nan")))
    found = result(tmp_path, plain(), phase2)
    assert math.isfinite(found["ota_phi2"])


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_bench_devices_are_left_out(tmp_path):
    phase2 = plain(xcol_xota_xm1=(8e-8, 0.0))
    phase2.update(device("xpix.xsf", 1e-3))
    phase2["onoise_rgain0"] = np.full_like(FREQUENCY, 1e-3)
    phase2["onoise_rgain0_thermal"] = np.full_like(FREQUENCY, 1e-3)
    found = result(tmp_path, plain(), phase2)
    assert found["ota_phi2"] == pytest.approx(1e-8 * math.sqrt(1e8), rel=1e-6)


def test_nan_in_a_counted_group_fails(tmp_path):
    with pytest.raises(noise_sum.NoiseError):
        result(tmp_path, plain(), plain(xcol_xota_xm1=(float("nan"), 0.0)))


def test_device_in_no_group_fails(tmp_path):
    phase2 = plain()
    phase2.update(device("xcol.xnew.xm1", 1e-9))
    with pytest.raises(noise_sum.NoiseError):
        result(tmp_path, plain(), phase2)


def test_array_resistors_count_in_phase2(tmp_path):
    phase2 = plain()
    phase2.update(device("xcol.xcaps.rsubstrate", 1e-9))
    found = result(tmp_path, plain(), phase2)
    # CDS weight 2 on white power over 100 MHz, divided by the gain of 8
    assert found["array"] == pytest.approx(1e-9 * math.sqrt(2 * 1e8) / 8, rel=1e-3)


def test_schematic_array_has_no_term(tmp_path):
    assert result(tmp_path, plain(), plain())["array"] == 0.0


def test_missing_group_fails(tmp_path):
    phase2 = spectra(xcol_xota_xm1=(1e-9, 0.0))
    with pytest.raises(noise_sum.NoiseError):
        result(tmp_path, plain(), phase2)


def test_missing_file_fails(tmp_path):
    folder_with(tmp_path, plain(), plain())
    (tmp_path / "noise_phi2.raw").unlink()
    assert noise_sum.main([str(tmp_path)]) == 1


def test_garbled_raw_fails(tmp_path):
    folder_with(tmp_path, plain(), plain())
    text = (tmp_path / "noise_phi1.raw").read_text()
    (tmp_path / "noise_phi1.raw").write_text(text.replace("Values:", "Valuez:"))
    assert noise_sum.main([str(tmp_path)]) == 1


def test_truncated_raw_fails(tmp_path):
    folder_with(tmp_path, plain(), plain())
    text = (tmp_path / "noise_phi1.raw").read_text()
    (tmp_path / "noise_phi1.raw").write_text(text[: len(text) // 2])
    assert noise_sum.main([str(tmp_path)]) == 1


def test_info_without_gain_fails(tmp_path):
    info = {key: value for key, value in INFO.items() if key != "gain_midband"}
    folder_with(tmp_path, plain(), plain(), info)
    assert noise_sum.main([str(tmp_path)]) == 1


def test_main_prints_every_term_and_the_total(tmp_path, capsys):
    folder_with(tmp_path, plain(xcol_xota_xm1=(1e-8, 0.0)), plain())
    assert noise_sum.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["reset_ota_uv", "reset_switch_uv", "ota_phi2_uv", "sink_uv",
                     "input_switch_uv", "flicker_uv", "buffer_uv", "array_uv",
                     "input_uv_rms"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[-1] == pytest.approx(math.sqrt(sum(v * v for v in values[:-1])), rel=1e-3)
