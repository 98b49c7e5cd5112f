#!/usr/bin/env python3
# ============================================================================
# caps_ratio.py  -  gain ratios of the array from group admittances
# ============================================================================
"""Read the admittance of each bottom-plate group into sum and print the
error of C1 over the feedback capacitance at gains 8, 4 and 1.

The record holds a frequency column and a re_NAME, im_NAME pair for every
group. The worst of the three errors is printed as ratio_error_pct.
"""
import argparse
import math
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from cds import RecordError, read_record, report  # noqa: E402

GROUPS = ("cin", "ota_out", "c2b", "c2c", "c2d")

# Feedback sections selected at each gain
FEEDBACK = {
    8: ("ota_out",),
    4: ("ota_out", "c2b"),
    1: ("ota_out", "c2b", "c2c", "c2d"),
}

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
    frequency = record.get("frequency")
    if frequency is None:
        raise RecordError("no frequency column")
    result = {}
    for name in GROUPS:
        for part in ("re_", "im_"):
            if part + name not in record:
                raise RecordError(f"no {part}{name} in the record")
        result[name] = capacitance(frequency, record["re_" + name],
                                   record["im_" + name], name)
    return result


def ratio_errors(caps):
    """Error of C1 / C2 against each gain, in percent, as a magnitude."""
    errors = {}
    for gain, sections in FEEDBACK.items():
        feedback = sum(caps[name] for name in sections)
        errors[gain] = abs(caps["cin"] / feedback / gain - 1.0) * 100.0
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    args = parser.parse_args(argv)
    try:
        caps = capacitances(read_record(args.record))
        errors = ratio_errors(caps)
        report("c1_ff", caps["cin"] * 1e15)
        for name, label in (("ota_out", "c2a"), ("c2b", "c2b"), ("c2c", "c2c"),
                            ("c2d", "c2d")):
            report(f"{label}_ff", caps[name] * 1e15)
        for gain, error in errors.items():
            report(f"error_g{gain}_pct", error)
        report("ratio_error_pct", max(errors.values()))
    except RecordError as error:
        print(f"caps_ratio: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
