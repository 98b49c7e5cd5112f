#!/usr/bin/env python3
# ============================================================================
# loopgain.py  -  phase margin of each loop configuration
# ============================================================================
"""Read the loop gain T of each configuration and print its phase margin.

The record holds a frequency column and a re_NAME, im_NAME pair for every
configuration. The worst margin is printed as phase_margin_deg.
"""
import argparse
import math
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from cds import RecordError, read_record  # noqa: E402


def crossover(frequency, loop):
    """First frequency where |T| falls through 1, and the phase there."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1.0:
        raise RecordError("the loop gain starts below 1")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise RecordError("the loop gain never falls below 1")
    i = below[0]
    # interpolate on log-frequency and log-magnitude
    x0, x1 = math.log10(frequency[i - 1]), math.log10(frequency[i])
    y0, y1 = math.log10(magnitude[i - 1]), math.log10(magnitude[i])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    angle = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return unity, angle


def phase_margin(frequency, loop):
    unity, angle = crossover(frequency, loop)
    # a negative-feedback return ratio starts near 0 degrees
    start = math.degrees(np.angle(loop[0]))
    if abs(start) > 45:
        raise RecordError(f"the loop gain starts at {start:.0f} degrees, not near 0")
    return unity, 180.0 + angle


def margins(record):
    frequency = record.get("frequency")
    if frequency is None:
        raise RecordError("no frequency column")
    names = sorted(key[3:] for key in record if key.startswith("re_"))
    if not names:
        raise RecordError("no loop configuration in the record")
    result = {}
    for name in names:
        if "im_" + name not in record:
            raise RecordError(f"no imaginary part for {name}")
        loop = record["re_" + name] + 1j * record["im_" + name]
        result[name] = phase_margin(frequency, loop)
    return result


def merge(records):
    """One record from several that share their frequency column."""
    merged = dict(records[0])
    for record in records[1:]:
        if "frequency" not in record or "frequency" not in merged:
            raise RecordError("no frequency column")
        if not np.array_equal(record["frequency"], merged["frequency"]):
            raise RecordError("the records have different frequencies")
        for name, values in record.items():
            if name != "frequency" and name in merged:
                raise RecordError(f"{name} stands in two records")
            merged[name] = values
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+")
    args = parser.parse_args(argv)
    try:
        result = margins(merge([read_record(path) for path in args.records]))
    except RecordError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, (unity, margin) in result.items():
        print(f"pm_{name}_deg = {margin:.4g}")
        print(f"unity_{name}_mhz = {unity / 1e6:.4g}")
    print(f"phase_margin_deg = {min(margin for _, margin in result.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
