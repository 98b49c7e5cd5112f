#!/usr/bin/env python3
# ============================================================================
# plot_model.py  -  PNG of the model against the transistors
# ============================================================================
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("row", "col_reset_v", "col_signal_v", "transistor_out_v", "model_out_v")


class PlotError(Exception):
    pass


def read_rows(path):
    """Rows of the model bench's CSV, as floats by column name."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not table or any(name not in table[0] for name in COLUMNS):
        raise PlotError(f"{path}: no columns {', '.join(COLUMNS)}")
    rows = []
    for line in table:
        try:
            row = {name: float(line[name]) for name in COLUMNS}
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}: unparsed row {line}") from error
        if not all(math.isfinite(value) for value in row.values()):
            raise PlotError(f"{path}: a value is not finite in row {line}")
        rows.append(row)
    return rows


def plot(rows, target, title):
    steps = [row["row"] for row in rows]
    inputs_mv = [1e3 * (row["col_reset_v"] - row["col_signal_v"]) for row in rows]
    error_mv = [1e3 * (row["model_out_v"] - row["transistor_out_v"]) for row in rows]
    figure, (levels, errors) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=80, sharex=True,
                                            gridspec_kw={"height_ratios": [2, 1]})
    levels.plot(steps, [row["transistor_out_v"] for row in rows], marker="o",
                label="transistors (extracted core)")
    levels.plot(steps, [row["model_out_v"] for row in rows], marker="x", linestyle="none",
                label="model")
    for step, level, millivolts in zip(steps, [row["transistor_out_v"] for row in rows], inputs_mv):
        levels.annotate(f"{millivolts:.1f}", (step, level), textcoords="offset points",
                        xytext=(4, -10), fontsize="x-small")
    levels.set_ylabel("out at sample_sig (V)")
    levels.set_title(title)
    levels.grid(True, linewidth=0.3)
    levels.legend(loc="upper left", fontsize="small")
    errors.plot(steps, error_mv, marker="o", color="C3")
    errors.axhline(0, color="black", linewidth=0.5)
    errors.set_xlabel("ramp row (labels: col reset - signal, mV)")
    errors.set_ylabel("model - transistors (mV)")
    errors.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model against the transistors.")
    parser.add_argument("csv", help="model_rows.csv of a model bench run")
    parser.add_argument("png")
    parser.add_argument("--title", default="Model against the transistors, gain 8")
    args = parser.parse_args(argv)
    try:
        plot(read_rows(args.csv), args.png, args.title)
    except PlotError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
