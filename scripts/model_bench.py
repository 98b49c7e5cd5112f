#!/usr/bin/env python3
# ============================================================================
# model_bench.py  -  column model against the extracted column
# ============================================================================
"""Set the column model from transistor runs of one corner and compare it.

Run by signoff with no arguments, once a corner, from the project's root.
The linearity and noise subcommands are records on the model alone, which
read the parameters of an earlier bench run from its folder.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cds  # noqa: E402
from cds import RecordError, column, read_record, rising_edges, sample  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

GAIN_CODES       = {1: (0, 0), 4: (0, 1), 8: (1, 0)}
CDS_MIN_INPUT_V  = 10e-3
STEP_MIN_V       = 0.5
STEP_PHI2_US     = 5.0
TAU_FIT_HIGH     = 0.3
TAU_FIT_LOW      = 0.01
RAMP_ROWS        = 9
LINEARITY_ROWS   = 1000
NOISE_ROWS       = 10000
NOISE_SIGMAS     = 4.0
MODEL_SOURCES    = ("model/ramp_tb.sv", "model/column.sv", "rtl/sequencer.sv")
PROJECT          = Path(__file__).resolve().parents[1]

# Every transient here runs at reltol 1e-4. At the default 1e-3 the phi2
# level at out of the PWL rows and of the sequenced rows differed by 1.3 mV
# at tt for the same input. At 1e-4 they agree within 0.1 mV, and 1e-5
# moves them by 0.03 mV more, so the difference is numerical.
TRANSIENT_RELTOL = "1e-4"

PARAMETER_NAMES = ("gain_8", "gain_4", "gain_1", "offset_mv", "shift_mv",
                   "tau_ns", "noise_uv", "early_lead_ns", "vref_v")

FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|failed!|timestep too small|"
                     r"no such vector|simulation interrupted", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def expand(path, root, depth=0):
    """Lines of a project SPICE file with its includes inlined and $ROOT set."""
    if depth > 8:
        raise BenchError(f"{path}: includes nest deeper than 8")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(f"* ---- {match.group(1)} inlined")
            lines.extend(expand(Path(root) / match.group(1).strip("\"'"), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def set_params(lines, params):
    """Replace the .param line of each name, which must occur exactly once."""
    lines = list(lines)
    for name, value in params.items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise BenchError(f".param {name} occurs {len(found)} times in the bench")
        lines[found[0]] = f".param {name} = {value}"
    return lines


def strip_outputs(lines):
    """The bench without its .save lines, .control block and .end."""
    kept, inside, blocks = [], False, 0
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside, blocks = True, blocks + 1
        elif word.startswith(".endc"):
            inside = False
        elif not inside and not word.startswith(".save") and word != ".end":
            kept.append(line)
    if blocks != 1 or inside:
        raise BenchError("the bench has no single .control block")
    return kept


def bench_deck(root, bench, title, header, netlist, params=None, outputs=None):
    """A deck from a project bench: its title line replaced, the corner's
    header and netlist included, and, if outputs are given, its own
    .save and .control replaced by them and the transient run at
    TRANSIENT_RELTOL."""
    body = expand(Path(root) / bench, root)[1:]
    if params:
        body = set_params(body, params)
    options = []
    if outputs is not None:
        body = strip_outputs(body) + outputs
        options = [f".option reltol={TRANSIENT_RELTOL}"]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + options + body) + "\n"


def record_outputs(name, vectors):
    return [f".save {' '.join(vectors)}",
            ".control",
            "set num_threads=1",
            "run",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.dat {' '.join(vectors)}",
            ".endc",
            ".end"]


def run_ngspice(deck, folder, name):
    """Write and run a deck in folder; any ngspice error fails the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run ngspice: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    match = FAILURE.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
        raise BenchError(f"{name}: ngspice reported '{line.strip()}'")
    return log


# ----------------------------------------------------------------------------
# Rows of a record
# ----------------------------------------------------------------------------

def falling_edges(times, values, threshold):
    return rising_edges(times, -np.asarray(values), -threshold)


def midlevel(values):
    return 0.5 * (float(np.max(values)) + float(np.min(values)))


def row_instants(record, strobe=None, sample_after=cds.SIGNAL_AT_US * 1e-6):
    """Each row's start, the fall of phi1 and the sample instant.

    The sample instant is the rise of strobe inside the row, or sample_after
    from the start where the record has no strobe.
    """
    times = column(record, "time")
    phi1 = column(record, "v(phi1)")
    level = midlevel(phi1)
    starts = rising_edges(times, phi1, level)
    falls = falling_edges(times, phi1, level)
    strobes = None
    if strobe is not None:
        pulses = column(record, strobe)
        strobes = rising_edges(times, pulses, midlevel(pulses))
    if not starts:
        raise RecordError("phi1 never rises")
    rows = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else times[-1]
        fall = next((edge for edge in falls if start < edge < end), None)
        if fall is None:
            raise RecordError(f"phi1 does not fall in the row at {start * 1e6:.3f} us")
        if strobes is None:
            at = start + sample_after
            if not fall < at < end:
                raise RecordError(f"no sample instant in the row at {start * 1e6:.3f} us")
        else:
            at = next((edge for edge in strobes if fall < edge < end), None)
            if at is None:
                raise RecordError(f"{strobe} does not rise in the row at {start * 1e6:.3f} us")
        rows.append({"start": start, "reset_at": fall, "sample_at": at})
    return rows


def row_levels(record, instants, ota=None):
    """col at the fall of phi1 and col and out at the sample instant."""
    times = column(record, "time")
    col = column(record, "v(col)")
    out = column(record, "v(out)")
    rows = []
    for instant in instants:
        row = {"col_reset": sample(times, col, instant["reset_at"]),
               "col_signal": sample(times, col, instant["sample_at"]),
               "out": sample(times, out, instant["sample_at"]),
               "out_reset": sample(times, out, instant["reset_at"])}
        if ota is not None:
            row["ota_reset"] = sample(times, column(record, ota), instant["reset_at"])
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def two_point(first, second, vref):
    """Gain, offset and follower shift at out from two rows at one gain.

    The model's phi2 level is vref + shift + offset + gain * (reset - signal),
    and its phi1 level vref + shift, with the shift taken in phi1.
    """
    input_first = first["col_reset"] - first["col_signal"]
    input_second = second["col_reset"] - second["col_signal"]
    if abs(input_second - input_first) < CDS_MIN_INPUT_V:
        raise RecordError("the two rows carry the same input")
    gain = (second["out"] - first["out"]) / (input_second - input_first)
    shift = first["out_reset"] - first["ota_reset"]
    offset = first["out"] - gain * input_first - vref - shift
    return gain, offset, shift


def time_constant(times, values, begin, start_level, final_level,
                  high=TAU_FIT_HIGH, low=TAU_FIT_LOW):
    """One time constant fitted to the log of the residue after begin.

    The fit spans the residue from high down to low of the step, which
    leaves out the slewing at the start and the numerical floor at the end.
    """
    step = final_level - start_level
    if abs(step) < 0.1:
        raise RecordError(f"a step of {step:.3g} V is too small to fit")
    times = np.asarray(times)
    residue = (final_level - np.asarray(values)) / step
    after = times >= begin
    times, residue = times[after], residue[after]
    below_high = np.nonzero(residue < high)[0]
    if len(below_high) == 0:
        raise RecordError(f"the residue never falls below {high}")
    first = below_high[0]
    below_low = np.nonzero(residue[first:] < low)[0]
    if len(below_low) == 0:
        raise RecordError(f"the residue never falls below {low}")
    last = first + below_low[0]
    if last - first < 4:
        raise RecordError("fewer than four samples in the fitted span")
    slope, _ = np.polyfit(times[first:last], np.log(residue[first:last]), 1)
    if slope >= 0:
        raise RecordError("the residue does not decay")
    return -1.0 / slope


def early_lead(record, after):
    """Time from the fall of phi1e to the fall of sin, first after after."""
    times = column(record, "time")
    phi1e = column(record, "v(xcol.phi1e)")
    switch = column(record, "v(xcol.sin)")
    edges = []
    for values in (phi1e, switch):
        found = [edge for edge in falling_edges(times, values, midlevel(phi1e)) if edge > after]
        if not found:
            raise RecordError("phi1e or sin does not fall")
        edges.append(found[0])
    lead = edges[1] - edges[0]
    if lead <= 0:
        raise RecordError("sin opened before phi1e")
    return lead


def model_overrides(parameters):
    """Parameters of column_model from the figures of the bench."""
    return {"GAIN_1": parameters["gain_1"],
            "GAIN_4": parameters["gain_4"],
            "GAIN_8": parameters["gain_8"],
            "VREF": parameters["vref_v"],
            "SHIFT": parameters["shift_mv"] * 1e-3,
            "OFFSET": parameters["offset_mv"] * 1e-3,
            "TAU_NS": parameters["tau_ns"],
            "EARLY_LEAD_NS": parameters["early_lead_ns"],
            "NOISE_UV": parameters["noise_uv"]}


def write_parameters(path, parameters, corner):
    lines = [f"# generated by scripts/model_bench.py at corner {corner}"]
    lines += [f"{name} = {parameters[name]:.9g}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_figures(text, names, source):
    """name = number lines of text, each of names required."""
    figures = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and not line.lstrip().startswith("#"):
            try:
                figures[words[0].strip()] = float(words[1])
            except ValueError as error:
                raise BenchError(f"{source}: unparsed value in '{line}'") from error
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"{source}: no {name}")
    return figures


def read_parameters(folder):
    path = Path(folder) / "model_parameters.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"no model bench run in {folder} ({error.strerror}); "
                         f"run make model at that corner first") from error
    return parse_figures(text, PARAMETER_NAMES, path)


# ----------------------------------------------------------------------------
# Level files and the model in Icarus
# ----------------------------------------------------------------------------

def write_levels(path, rows, source):
    """Rows as index, col reset, col signal and out, for ramp_tb.sv."""
    lines = [f"# generated by scripts/model_bench.py from {source}",
             "# row col_reset_v col_signal_v out_v"]
    for index, row in enumerate(rows):
        lines.append(f"{index} {row['col_reset']:.9e} {row['col_signal']:.9e} "
                     f"{row.get('out', 0.0):.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_levels(path):
    """Rows of a level or result file: index, col reset, col signal, out."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            index, reset, signal, out = int(words[0]), *map(float, words[1:4])
        except (ValueError, IndexError) as error:
            raise BenchError(f"{path}: unparsed line '{line}'") from error
        if len(words) != 4 or not all(map(math.isfinite, (reset, signal, out))):
            raise BenchError(f"{path}: unparsed line '{line}'")
        if index != len(rows):
            raise BenchError(f"{path}: row {index} out of order")
        rows.append({"row": index, "col_reset": reset, "col_signal": signal, "out": out})
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def run_model(root, folder, name, overrides, levels, noise_on=False, seed=1,
              gain_code=2, step_ns=1.0):
    """Compile ramp_tb with the parameters given and run it on a level file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    result = folder / f"{name}.txt"
    settings = dict(overrides, SEED=seed, STEP_NS=step_ns,
                    NOISE_ON=int(bool(noise_on)), GAIN_CODE=gain_code)
    command = ["iverilog", "-g2012", "-Wall", "-s", "ramp_tb", "-o", str(image)]
    for key, value in settings.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {key} is not finite")
        text = str(value) if isinstance(value, int) else f"{value:.12g}"
        command.append(f"-Pramp_tb.{key}={text}")
    command += [str(Path(root) / source) for source in MODEL_SOURCES]
    runs = [command, ["vvp", "-n", str(image), f"+levels={levels}", f"+result={result}"]]
    log = []
    for run in runs:
        try:
            finished = subprocess.run(run, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"cannot run {run[0]}: {error}") from error
        log.append(" ".join(run) + "\n" + finished.stdout + finished.stderr)
        (folder / f"{name}.log").write_text("\n".join(log))
        if finished.returncode != 0 or re.search(r"FATAL|ERROR", finished.stdout + finished.stderr):
            raise BenchError(f"{name}: {run[0]} failed, see {folder / name}.log")
    return read_levels(result)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def ramp_error(transistor, model):
    """Largest |model - transistor| at out over rows of equal index, and its row."""
    measured = {row["row"]: row["out"] for row in transistor}
    modelled = {row["row"]: row["out"] for row in model}
    if not measured or set(measured) != set(modelled):
        raise BenchError(f"rows {sorted(measured)} measured, {sorted(modelled)} modelled")
    worst = max(measured, key=lambda index: abs(modelled[index] - measured[index]))
    return abs(modelled[worst] - measured[worst]), worst


def write_csv(path, transistor, model):
    modelled = {row["row"]: row["out"] for row in model}
    lines = ["row,col_reset_v,col_signal_v,transistor_out_v,model_out_v"]
    for row in transistor:
        lines.append(f"{row['row']},{row['col_reset']:.9g},{row['col_signal']:.9g},"
                     f"{row['out']:.9g},{modelled[row['row']]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bench at one corner
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} {settings[name]} is not a file")
    root = Path.cwd()
    for needed in ("spice/column.spice", "build/rtl/sequencer.vvp") + MODEL_SOURCES:
        if not (root / needed).is_file():
            raise BenchError(f"no {needed} under {root}; make netlist rtl first")
    return root, settings


def bench():
    root, settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"]
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    parameters = {}

    # Two CDS rows at each gain
    # The model has one offset for every gain, so OFFSET is that of gain 8,
    # the gain of the ramp. The pedestal at gains 1 and 4 is not modelled.
    for gain in (8, 4, 1):
        name = f"cds_gain{gain}"
        vectors = ["v(phi1)", "v(col)", "v(ota_out)", "v(out)"]
        if gain == 8:
            vectors += ["v(vref)", "v(xcol.phi1e)", "v(xcol.sin)"]
        code1, code0 = GAIN_CODES[gain]
        deck = bench_deck(root, "bench/gain.spice",
                          f"{name} - two CDS rows at gain {gain} for the column model",
                          header, netlist, {"gain_code1": code1, "gain_code0": code0},
                          record_outputs(name, vectors))
        run_ngspice(deck, folder, name)
        record = read_record(folder / f"{name}.dat")
        instants = row_instants(record)
        if len(instants) < 3:
            raise RecordError(f"{name}: {len(instants)} rows found, 3 wanted")
        if gain == 8:
            parameters["vref_v"] = sample(column(record, "time"), column(record, "v(vref)"),
                                          instants[-2]["reset_at"])
            parameters["early_lead_ns"] = 1e9 * early_lead(record, instants[-2]["start"])
        first, second = row_levels(record, instants[-2:], ota="v(ota_out)")
        slope, offset, shift = two_point(first, second, parameters["vref_v"])
        parameters[f"gain_{gain}"] = slope
        if gain == 8:
            parameters["offset_mv"] = 1e3 * offset
            parameters["shift_mv"] = 1e3 * shift

    # Step at out for the time constant
    deck = bench_deck(root, "bench/settling.spice",
                      "step - 1 V step at out into 1 pF for the column model",
                      header, netlist, outputs=record_outputs("step", ["v(phi2)", "v(out)"]))
    run_ngspice(deck, folder, "step")
    record = read_record(folder / "step.dat")
    times, phi2, out = column(record, "time"), column(record, "v(phi2)"), column(record, "v(out)")
    rises = [edge for edge in rising_edges(times, phi2, midlevel(phi2))
             if edge > STEP_PHI2_US * 1e-6]
    falls = [edge for edge in falling_edges(times, phi2, midlevel(phi2))
             if rises and edge > rises[0]]
    if not falls:
        raise RecordError("step: phi2 does not rise and fall for the step row")
    start_level = sample(times, out, rises[0] - 50e-9)
    final_level = sample(times, out, falls[0] - 50e-9)
    if abs(final_level - start_level) < STEP_MIN_V:
        raise RecordError(f"step: {final_level - start_level:.3f} V at out, not near 1 V")
    parameters["tau_ns"] = 1e9 * time_constant(times, out, rises[0], start_level, final_level)

    # Noise bench total
    noise_folder = folder / "noise"
    deck = bench_deck(root, "bench/noise.spice",
                      "noise - noise bench for the column model", header, netlist)
    run_ngspice(deck, noise_folder, "noise")
    summed = subprocess.run([sys.executable, str(root / "scripts/noise_sum.py"), str(noise_folder)],
                            capture_output=True, text=True)
    (noise_folder / "noise_sum.log").write_text(summed.stdout + summed.stderr)
    if summed.returncode != 0:
        raise BenchError(f"noise_sum failed: {summed.stderr.strip()}")
    parameters["noise_uv"] = parse_figures(summed.stdout, ["input_uv_rms"],
                                           "noise_sum")["input_uv_rms"]

    # Extracted column's ramp
    deck = bench_deck(root, "bench/ramp.spice",
                      "ramp - 9-step ramp at gain 8 for the column model", header, netlist,
                      outputs=record_outputs("ramp", ["v(phi1)", "v(col)", "v(out)",
                                                      "v(sample_sig)"]))
    run_ngspice(deck, folder, "ramp")
    record = read_record(folder / "ramp.dat")
    rows = row_levels(record, row_instants(record, strobe="v(sample_sig)"))
    if len(rows) != RAMP_ROWS + 1:
        raise RecordError(f"ramp: {len(rows)} rows found, {RAMP_ROWS + 1} wanted")
    write_levels(folder / "ramp_rows.txt", rows, "ramp.dat")
    write_parameters(folder / "model_parameters.txt", parameters, corner)

    # Model on the measured levels, noise off
    transistor = read_levels(folder / "ramp_rows.txt")[1:]
    model = run_model(root, folder, "model_ramp", model_overrides(parameters),
                      folder / "ramp_rows.txt")[1:]
    error, worst = ramp_error(transistor, model)
    write_csv(folder / "model_rows.csv", transistor, model)

    print(f"ramp_error_mv = {1e3 * error:.4g}")
    print(f"worst_row = {worst}")
    for name in PARAMETER_NAMES:
        print(f"{name} = {parameters[name]:.6g}")


# ----------------------------------------------------------------------------
# Records on the model alone
# ----------------------------------------------------------------------------

def record_setup(run_folder):
    parameters = read_parameters(run_folder)
    rows = read_levels(Path(run_folder) / "ramp_rows.txt")
    if len(rows) < 2:
        raise BenchError(f"{run_folder}: no ramp rows")
    return parameters, rows[1]["col_reset"]


def linearity(run_folder, work_folder, count=LINEARITY_ROWS):
    """INL of the model over count levels spanning 1.0 V at out."""
    parameters, reset = record_setup(run_folder)
    span = cds.SWING_V / parameters["gain_8"]
    levels = [{"col_reset": reset, "col_signal": reset}]
    levels += [{"col_reset": reset, "col_signal": reset - span * k / (count - 1)}
               for k in range(count)]
    path = Path(work_folder) / "linearity_levels.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_levels(path, levels, f"a {count}-level sweep")
    rows = run_model(PROJECT, work_folder, "model_linearity",
                     model_overrides(parameters), path)[1:]
    inputs = np.array([row["col_reset"] - row["col_signal"] for row in rows])
    outputs = np.array([row["out"] for row in rows])
    print(f"levels = {len(rows)}")
    print(f"input_span_mv = {1e3 * np.ptp(inputs):.6g}")
    print(f"gain_8 = {parameters['gain_8']:.6g}")
    print(f"inl_pct = {cds.inl_pct(inputs, outputs):.4g}")


def noise_spread(outputs, gain):
    """Input-referred rms of the outputs of rows at one input."""
    if len(outputs) < 10:
        raise BenchError("fewer than ten rows for a spread")
    return float(np.std(outputs, ddof=1)) / gain


def noise_bound(count, sigmas=NOISE_SIGMAS):
    """Relative bound on a sample rms from count normal draws."""
    return sigmas / math.sqrt(2.0 * (count - 1))


def noise_record(run_folder, png, count=NOISE_ROWS):
    """Histogram of the model's noise over count rows, against NOISE_UV."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parameters, reset = record_setup(run_folder)
    png = Path(png)
    work = png.parent / png.stem
    work.mkdir(parents=True, exist_ok=True)
    levels = [{"col_reset": reset, "col_signal": reset} for _ in range(count + 1)]
    write_levels(work / "noise_levels.txt", levels, f"{count} rows at no signal")
    rows = run_model(PROJECT, work, "model_noise", model_overrides(parameters),
                     work / "noise_levels.txt", noise_on=True)[1:]
    outputs = np.array([row["out"] for row in rows])
    rms_uv = 1e6 * noise_spread(outputs, parameters["gain_8"])
    ratio = rms_uv / parameters["noise_uv"]

    input_uv = 1e6 * (outputs - outputs.mean()) / parameters["gain_8"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    axes.hist(input_uv, bins=60, density=True, label=f"model, {len(rows)} rows")
    grid = np.linspace(input_uv.min(), input_uv.max(), 200)
    sigma = parameters["noise_uv"]
    axes.plot(grid, np.exp(-0.5 * (grid / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)),
              label=f"normal, {sigma:.4g} uV rms")
    axes.set_xlabel("input referred (uV)")
    axes.set_ylabel("density")
    axes.set_title(f"Model noise at gain 8: {rms_uv:.4g} uV rms")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize="small")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)

    print(f"rows = {len(rows)}")
    print(f"noise_uv = {parameters['noise_uv']:.6g}")
    print(f"rms_uv = {rms_uv:.6g}")
    print(f"ratio = {ratio:.5f}")
    if abs(ratio - 1.0) > noise_bound(len(rows)):
        raise BenchError(f"model rms {rms_uv:.4g} uV is outside {NOISE_SIGMAS:g} sigma "
                         f"of NOISE_UV {parameters['noise_uv']:.4g} uV")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    sweep = commands.add_parser("linearity", help="INL over a 1,000-level sweep")
    sweep.add_argument("run", help="folder of a model bench run")
    sweep.add_argument("work", help="folder for the sweep")
    histogram = commands.add_parser("noise", help="noise histogram over 10,000 rows")
    histogram.add_argument("run", help="folder of a model bench run")
    histogram.add_argument("png")
    args = parser.parse_args(argv)
    try:
        if args.command == "linearity":
            linearity(args.run, args.work)
        elif args.command == "noise":
            noise_record(args.run, args.png)
        else:
            bench()
    except (BenchError, RecordError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
