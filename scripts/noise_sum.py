#!/usr/bin/env python3
# ============================================================================
# noise_sum.py  -  input-referred noise terms from the noise bench
# ============================================================================
"""Sum the noise bench's spectra and kT/C terms, input referred at gain 8.

The figure is an estimate: ngspice has no periodic noise analysis, so each
phase is a .noise run and the switches enter as kT/C.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CDS_INTERVAL_S = 2.8e-6

# Instance paths of each group in the column
OTA = "xcol.xota."
SINK = "xcol.xsink."
BUFFER = "xcol.xbuf."

# The array's MIM units make no noise. Its extracted netlist ties the
# substrate through resistors, which are the group's only devices, so the
# schematic array has none and its term is zero.
ARRAY = "xcol.xcaps."

# Inside the column, the switches and the static clock driver are left out:
# kT/C terms stand in for the switches, and the kit gives fully-on switches
# negative noise. Devices outside xcol belong to the pixel and the bench.
COLUMN = "xcol."
EXCLUDED = ("xcol.xsw.", "xcol.xclk.")


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    lines = text.splitlines()
    try:
        first = lines.index("Variables:") + 1
        last = lines.index("Values:")
    except ValueError as error:
        raise NoiseError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[first:last]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: unparsed variable line '{line}'")
        names.append(words[1])
    values = "\n".join(lines[last + 1:])
    words = values.split()
    width = len(names) + 1
    if not names or len(words) % width or len(words) < 2 * width:
        raise NoiseError(f"{path}: values do not fill {len(names)} vectors")
    try:
        table = np.array(words, dtype=float).reshape(-1, width)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed value ({error})") from error
    if names[0] != "frequency" or np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: no increasing frequency scale")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_info(path):
    info = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise NoiseError(f"{path}: unparsed line '{line}'")
        try:
            info[words[0]] = float(words[1])
        except ValueError as error:
            raise NoiseError(f"{path}: unparsed value in '{line}'") from error
    for key in ("temp_c", "c1_f", "c2_f", "gain_midband"):
        if key not in info or not math.isfinite(info[key]):
            raise NoiseError(f"{path}: no {key}")
    if info["c1_f"] <= 0 or info["c2_f"] <= 0 or info["gain_midband"] <= 0:
        raise NoiseError(f"{path}: capacitors and gain must be positive")
    return info


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def device_totals(spectra):
    """Names of the per-device totals (their components share the prefix)."""
    names = [name for name in spectra if name.startswith("onoise")
             and name != "onoise_spectrum"]
    return [name for name in names
            if any(other.startswith(name + ".") or other.startswith(name + "_")
                   for other in names)]


def group_density(spectra, prefix, part, required=True):
    """Summed power density of a group: part is 'all', 'thermal' or 'flicker'."""
    total = np.zeros_like(spectra["frequency"])
    found = False
    for name in device_totals(spectra):
        if prefix not in name:
            continue
        found = True
        device = spectra[name] ** 2
        flicker = np.zeros_like(device)
        for suffix in (".1overf", "_1overf"):
            if name + suffix in spectra:
                flicker = spectra[name + suffix] ** 2
        power = {"all": device, "flicker": flicker,
                 "thermal": np.clip(device - flicker, 0.0, None)}[part]
        if not np.all(np.isfinite(power)):
            raise NoiseError(f"{name} is not finite")
        total = total + power
    if not found and required:
        raise NoiseError(f"no device under {prefix} in the spectra")
    return total


def integrate(frequency, power, weight=None):
    if weight is not None:
        power = power * weight
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def cds_weight(frequency, interval=CDS_INTERVAL_S):
    return 4.0 * np.sin(math.pi * frequency * interval) ** 2


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

def terms(phase1, phase2, info):
    """Input-referred rms terms in V, in the order of the budget."""
    for spectra in (phase1, phase2):
        for name in device_totals(spectra):
            inside = COLUMN in name
            if inside and not any(tag in name for tag in EXCLUDED + (OTA, SINK, BUFFER, ARRAY)):
                raise NoiseError(f"{name} is in no group")
    kelvin = info["temp_c"] + 273.15
    c1, c2, gain = info["c1_f"], info["c2_f"], info["gain_midband"]
    f1, f2 = phase1["frequency"], phase2["frequency"]
    weight = cds_weight(f2)
    return {
        "reset_ota": math.sqrt(integrate(f1, group_density(phase1, OTA, "thermal"))),
        "reset_switch": math.sqrt(BOLTZMANN * kelvin * (c1 + c2)) / c1,
        "ota_phi2": math.sqrt(integrate(f2, group_density(phase2, OTA, "thermal"))) / gain,
        "sink": math.sqrt(integrate(f2, group_density(phase2, SINK, "all"), weight)) / gain,
        "input_switch": math.sqrt(BOLTZMANN * kelvin / c1),
        "flicker": math.sqrt(integrate(f2, group_density(phase2, OTA, "flicker"), weight)) / gain,
        "buffer": math.sqrt(integrate(f2, group_density(phase2, BUFFER, "all"), weight)) / gain,
        "array": math.sqrt(integrate(f2, group_density(phase2, ARRAY, "all", required=False),
                                     weight)) / gain,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the noise bench")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        result = terms(read_raw(folder / "noise_phi1.raw"),
                       read_raw(folder / "noise_phi2.raw"),
                       read_info(folder / "noise_info.txt"))
        total = math.sqrt(sum(value ** 2 for value in result.values()))
        for name, value in result.items():
            print(f"{name}_uv = {value * 1e6:.4g}")
        print(f"input_uv_rms = {total * 1e6:.4g}")
    except NoiseError as error:
        print(f"noise_sum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
