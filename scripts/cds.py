#!/usr/bin/env python3
# ============================================================================
# cds.py  -  CDS row figures from ngspice wrdata records
# ============================================================================
"""Read a transient record of the column and print CDS figures.

Rows are found from the rising edges of phi1 in the record, so the same
code serves the sequencer benches and the PWL benches.
"""
import argparse
import math
import sys

import numpy as np

# Sample instants after phi1 rises
RESET_AT_US = 0.95
HOLD_AT_US = 1.75
SIGNAL_AT_US = 3.90

# One ramp step at the output: 1.0 V over eight steps
OUTPUT_STEP_V = 0.125
SWING_V = 1.0
C1_OVER_C2 = {1: 1.0, 4: 4.0, 8: 8.0}


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two samples")
    names = lines[0]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: unparsed sample line ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: {len(names)} names but rows of other widths")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a sample is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: the scale does not increase")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def column(record, name):
    key = name.lower()
    if key not in record:
        raise RecordError(f"no vector {name} in the record")
    return record[key]


def sample(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise RecordError(f"sample at {at:.3e} s lies outside the record")
    return float(np.interp(at, times, values))


def rising_edges(times, values, threshold):
    """Times where values cross threshold upwards, linearly interpolated."""
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for i in index:
        t0, t1, v0, v1 = times[i], times[i + 1], values[i], values[i + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def cds_rows(record, count, phi1="v(phi1)", col="v(col)", out="v(ota_out)"):
    """Reset and signal samples of the last count rows; earlier rows settle."""
    times = column(record, "time")
    clock = column(record, phi1)
    level = 0.5 * (float(np.max(clock)) + float(np.min(clock)))
    starts = rising_edges(times, clock, level)
    if len(starts) < count:
        raise RecordError(f"{len(starts)} rows found, {count} wanted")
    rows = []
    for start in starts[-count:]:
        rows.append({
            "start": start,
            "col_reset": sample(times, column(record, col), start + RESET_AT_US * 1e-6),
            "col_signal": sample(times, column(record, col), start + SIGNAL_AT_US * 1e-6),
            "out_hold": sample(times, column(record, out), start + HOLD_AT_US * 1e-6),
            "out_signal": sample(times, column(record, out), start + SIGNAL_AT_US * 1e-6),
        })
    return rows


def inputs_outputs(rows):
    inputs = np.array([row["col_reset"] - row["col_signal"] for row in rows])
    outputs = np.array([row["out_signal"] for row in rows])
    return inputs, outputs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def steps_read(inputs, outputs, gain):
    """Steps within half a step of gain times the measured input, in order."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise RecordError("a ramp needs two or more rows")
    rises = outputs - outputs[0]
    ideal = C1_OVER_C2[gain] * (inputs - inputs[0])
    count = 0
    for index in range(len(rises)):
        near = abs(rises[index] - ideal[index]) < 0.5 * OUTPUT_STEP_V
        ordered = index == 0 or rises[index] > rises[index - 1] + 0.5 * OUTPUT_STEP_V
        if near and ordered:
            count += 1
    return count


def inl_pct(inputs, outputs):
    """Largest distance from the best straight line, in % of the 1.0 V swing."""
    if len(inputs) < 3:
        raise RecordError("INL needs three or more rows")
    if np.ptp(inputs) <= 0:
        raise RecordError("the ramp input does not move")
    slope, offset = np.polyfit(inputs, outputs, 1)
    residual = outputs - (slope * inputs + offset)
    return 100.0 * float(np.max(np.abs(residual))) / SWING_V


def gain_error_pct(first, second, gain):
    """Gain error from the slope between two CDS rows at the same gain."""
    step_in = (second["col_reset"] - second["col_signal"]) - (first["col_reset"] - first["col_signal"])
    if abs(step_in) < 1e-3:
        raise RecordError("the two rows carry the same input")
    slope = (second["out_signal"] - first["out_signal"]) / step_in
    return 100.0 * abs(slope / C1_OVER_C2[gain] - 1.0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(name, value):
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ramp", "modes", "gain"])
    parser.add_argument("record")
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        if args.kind == "ramp":
            rows = cds_rows(record, 9)
            inputs, outputs = inputs_outputs(rows)
            report("steps_read", steps_read(inputs, outputs, 8))
            report("inl_pct", inl_pct(inputs, outputs))
        elif args.kind == "modes":
            # Each gain has a dark flush row ahead of its nine ramp rows. It
            # keeps the top of one block from standing next to the bottom of
            # the next, and is not counted.
            rows = cds_rows(record, 3 * (1 + 9))
            ramps = [rows[10 * block + 1:10 * block + 10] for block in range(3)]
            total = 0
            for ramp, gain in zip(ramps, (1, 4, 8)):
                inputs, outputs = inputs_outputs(ramp)
                count = steps_read(inputs, outputs, gain)
                report(f"steps_read_gain{gain}", count)
                total += count
            report("steps_read", total)
            rows = [row for ramp in ramps for row in ramp]
        else:
            rows = cds_rows(record, 2)
            report("error_pct", gain_error_pct(rows[0], rows[1], 8))
        if args.kind != "gain":
            report("col_reset_v", rows[0]["col_reset"])
            report("col_lowest_v", min(row["col_signal"] for row in rows))
    except RecordError as error:
        print(f"cds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
