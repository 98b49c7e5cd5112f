#!/usr/bin/env python3
# ============================================================================
# plot_ramp.py  -  PNG of the ramp at ota_out and out
# ============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cds import RecordError, column, read_record  # noqa: E402


def plot(record, target, title):
    time_us = column(record, "time") * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    axes.plot(time_us, column(record, "v(out)"), label="out")
    axes.plot(time_us, column(record, "v(ota_out)"), label="ota_out")
    axes.plot(time_us, column(record, "v(col)"), label="col", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize="small")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a ramp record.")
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--title", default="9-step ramp at gain 8")
    args = parser.parse_args(argv)
    try:
        plot(read_record(args.record), args.png, args.title)
    except RecordError as error:
        print(f"plot_ramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
