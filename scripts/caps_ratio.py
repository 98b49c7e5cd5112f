#!/usr/bin/env python3
# ============================================================================
# caps_ratio.py  -  gain ratios of the array in each gain state
# ============================================================================
"""Read the admittances into sum of the input and of the output, taken with
the feedback sections switched as at gains 8, 4 and 1, and print the error
of C1 over C2 against each gain.

The record holds a frequency column and a re_cK_gG, im_cK_gG pair for
K = 1, 2 and every gain G. The worst of the three errors is printed as
ratio_error_pct.
"""
import argparse
import math
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from cds import RecordError, read_record, report  # noqa: E402

GAINS = (8, 4, 1)

# A group whose conductance reaches this share of its susceptance, or whose
# capacitance moves by more than SPREAD over the record, is no capacitor.
LOSS = 0.05
SPREAD = 1e-3


def capacitance(frequency, real, imaginary, name):
    if np.any(frequency <= 0):
        raise RecordError("the frequencies must be positive")
    if np.any(imaginary <= 0):
        raise RecordError(f"{name} is not capacitive into sum")
    if np.any(np.abs(real) > LOSS * imaginary):
        raise RecordError(f"{name} conducts into sum")
    values = imaginary / (2 * math.pi * frequency)
    mean = float(np.mean(values))
    if np.max(np.abs(values / mean - 1.0)) > SPREAD:
        raise RecordError(f"{name} changes with frequency")
    return mean


def capacitances(record):
    """C1 and C2 at each gain, keyed (gain, "c1") and (gain, "c2")."""
    frequency = record.get("frequency")
    if frequency is None:
        raise RecordError("no frequency column")
    result = {}
    for gain in GAINS:
        for side in ("c1", "c2"):
            name = f"{side}_g{gain}"
            for part in ("re_", "im_"):
                if part + name not in record:
                    raise RecordError(f"no {part}{name} in the record")
            result[gain, side] = capacitance(frequency, record["re_" + name],
                                             record["im_" + name], name)
    return result


def ratio_errors(caps):
    """Error of C1 / C2 against each gain, in percent, as a magnitude."""
    return {gain: abs(caps[gain, "c1"] / caps[gain, "c2"] / gain - 1.0) * 100.0
            for gain in GAINS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    args = parser.parse_args(argv)
    try:
        caps = capacitances(read_record(args.record))
        errors = ratio_errors(caps)
        for gain in GAINS:
            report(f"c1_g{gain}_ff", caps[gain, "c1"] * 1e15)
            report(f"c2_g{gain}_ff", caps[gain, "c2"] * 1e15)
        for gain, error in errors.items():
            report(f"error_g{gain}_pct", error)
        report("ratio_error_pct", max(errors.values()))
    except RecordError as error:
        print(f"caps_ratio: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
