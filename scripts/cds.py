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

def row_starts(record, phi1="v(phi1)"):
    """Rising edges of phi1, one a row."""
    clock = column(record, phi1)
    level = 0.5 * (float(np.max(clock)) + float(np.min(clock)))
    return rising_edges(column(record, "time"), clock, level)


def cds_rows(record, count, phi1="v(phi1)", col="v(col)", out="v(ota_out)",
             flag=None):
    """Reset and signal samples of the last count rows; earlier rows settle."""
    times = column(record, "time")
    starts = row_starts(record, phi1)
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
        if flag is not None:
            rows[-1]["flag"] = sample(times, column(record, flag), start + SIGNAL_AT_US * 1e-6)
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


def row_gain(row):
    """Gain of one row as the ADC reads it, from the hold to phi2."""
    step_in = row["col_reset"] - row["col_signal"]
    if abs(step_in) < 1e-3:
        raise RecordError("a row carries no input")
    return hold_read(row) / step_in


def third_gain_rows(gains, allowed, tolerance=0.1):
    """Rows whose gain is within tolerance of none of the gains allowed there."""
    if len(gains) != len(allowed):
        raise RecordError(f"{len(gains)} rows read, {len(allowed)} expected")
    return sum(1 for gain, choices in zip(gains, allowed)
               if not any(abs(gain / choice - 1.0) < tolerance for choice in choices))


def parse_allowed(words):
    """Gains allowed in each row, such as ["4", "4,8", "8"]."""
    try:
        allowed = [[float(part) for part in word.split(",")] for word in words]
    except ValueError as error:
        raise RecordError(f"unparsed gain list ({error})") from error
    if not allowed or any(choice not in C1_OVER_C2 for row in allowed for choice in row):
        raise RecordError("the allowed gains must be 1, 4 or 8")
    return allowed


def supply_rejection_db(record, rows, reads, gain):
    """Ripple rms on vdda over the row-to-row rms of reads, input referred."""
    spread = float(np.std(np.asarray(reads))) / C1_OVER_C2[gain]
    if spread < 1e-9:
        raise RecordError("the rows show no spread, so no rejection can be read")
    times = column(record, "time")
    supply = column(record, "v(vdda)")
    inside = (times >= rows[0]["start"]) & (times <= rows[-1]["start"] + 4e-6)
    ripple = float(np.std(supply[inside]))
    if ripple < 1e-6:
        raise RecordError("vdda carries no ripple")
    return 20.0 * math.log10(ripple / spread), spread


def hold_read(row):
    """Output change from the hold to phi2, as the ADC reads it."""
    return row["out_signal"] - row["out_hold"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(name, value):
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ramp", "modes", "gain", "skew", "psrr"])
    parser.add_argument("record")
    parser.add_argument("allowed", nargs="*",
                        help="skew: gains allowed in each row read, as 4 4,8 8")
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
        elif args.kind == "skew":
            # The first row settles at the reset code and is not read.
            allowed = parse_allowed(args.allowed)
            found = len(row_starts(record))
            if found != len(allowed) + 1:
                raise RecordError(f"{found} rows in the record, {len(allowed) + 1} expected")
            rows = cds_rows(record, found, flag="v(gain_invalid)")[1:]
            gains = [row_gain(row) for row in rows]
            for index, gain in enumerate(gains):
                report(f"gain_row{index + 1}", gain)
            report("third_gain_rows", third_gain_rows(gains, allowed))
            level = 0.5 * float(np.max(column(record, "v(phi1)")))
            report("invalid_rows", sum(1 for row in rows if row["flag"] > level))
        elif args.kind == "psrr":
            # The phi2 level holds both samples of the analog CDS, so the
            # ripple sampled in phi1 counts. The ADC's own read of the hold
            # is given apart, since S_in's charge on C1 moves it too.
            rows = cds_rows(record, 10, out="v(out)")
            signals = [row["out_signal"] for row in rows]
            rejection, spread = supply_rejection_db(record, rows, signals, 8)
            report("spread_uv_rms", 1e6 * spread)
            report("rejection_db", rejection)
            reads = [hold_read(row) for row in rows]
            rejection, spread = supply_rejection_db(record, rows, reads, 8)
            report("hold_read_spread_uv_rms", 1e6 * spread)
            report("hold_read_rejection_db", rejection)
        else:
            rows = cds_rows(record, 2)
            report("error_pct", gain_error_pct(rows[0], rows[1], 8))
        if args.kind in ("ramp", "modes"):
            report("col_reset_v", rows[0]["col_reset"])
            report("col_lowest_v", min(row["col_signal"] for row in rows))
    except RecordError as error:
        print(f"cds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
