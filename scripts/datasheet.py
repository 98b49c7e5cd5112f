#!/usr/bin/env python3
# ============================================================================
# datasheet.py  -  datasheet of epicol from the last signoff run
# ============================================================================
import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cds import RecordError, column, read_record  # noqa: E402
from model_bench import BenchError, parse_figures  # noqa: E402
from plot_model import PlotError, read_rows  # noqa: E402

MAIN_CONFIG = "signoff/epicol.toml"
BLOCK_CONFIGS = {
    "ota":         "signoff/epicol_ota.toml",
    "sc_switches": "signoff/epicol_sc_switches.toml",
    "sc_caps":     "signoff/epicol_sc_caps.toml",
}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NOISE_TERMS = [
    ("reset_ota_uv",    "OTA noise sampled when phi1e opens"),
    ("reset_switch_uv", "S_rst kT/C on the summing node"),
    ("ota_phi2_uv",     "OTA thermal noise in phi2"),
    ("sink_uv",         "sink on the column, sampled twice"),
    ("input_switch_uv", "S_in kT/C on C1"),
    ("flicker_uv",      "1/f over the CDS interval"),
    ("buffer_uv",       "buffer into 1 pF"),
    ("array_uv",        "array and wiring"),
]


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = []
    if "include" in config:
        included = load_config(config["include"])
        specs.extend(included["spec"])
        config.setdefault("corner", included.get("corner", []))
    specs.extend(config.get("spec", []))
    config["spec"] = specs
    return config


def read_table(path):
    """Rows of a signoff spec/table.md as dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        raise DatasheetError(f"{path}: unexpected columns {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: garbled line {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    """Per-corner figures of a signoff spec/values.csv, by row name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: garbled value {record}") from error
            values.setdefault(record["row"], []).append(
                (record["where"], value, record["netlist"]))
    return values


def joined_rows(config_path, run_dir):
    """Each row of a configuration with its specification and its figures."""
    config = load_config(config_path)
    name = config.get("name", Path(config_path).stem)
    table = read_table(Path(run_dir) / name / "spec" / "table.md")
    if len(table) != len(config["spec"]):
        raise DatasheetError(
            f"{name}: {len(table)} table rows for {len(config['spec'])} rows")
    rows = []
    for spec, line in zip(config["spec"], table):
        if spec.get("about", "") and spec["about"] != line["Row"]:
            raise DatasheetError(f"{name}: row {spec['name']} out of order in its table")
        rows.append({"spec": spec, "table": line, "config": config})
    return config, rows


# ----------------------------------------------------------------------------
# Where a figure comes from
# ----------------------------------------------------------------------------

def deck_leaves(deck, leaves, root, seen=None):
    """Leaves that a deck instantiates, through its project includes."""
    seen = set() if seen is None else seen
    path = Path(root) / deck
    if path in seen or not path.is_file():
        return set()
    seen.add(path)
    text = re.sub(r"\n\+", " ", path.read_text())
    found = set()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            found |= deck_leaves(words[1].strip("\"'"), leaves, root, seen)
        elif words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1] in leaves:
                found.add(names[-1])
            elif names and names[-1] in ("column", "column_core"):
                found |= set(leaves)
    return found


def source_of(spec, config, root):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model against the extracted core"
    if bench == "sequencer":
        return "logic (Icarus)"
    if bench == "flow":
        return "stock OpenROAD flow"
    if config.get("kind") == "analog":
        return "extracted layout"
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    if bench not in benches or "deck" not in benches[bench]:
        raise DatasheetError(f"row {spec['name']}: no deck for bench {bench}")
    leaves = set(config["library"]["cells"])
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    used = deck_leaves(benches[bench]["deck"], leaves, root)
    if not used:
        raise DatasheetError(f"row {spec['name']}: no leaf found in its deck")
    if not used & drawn:
        return "schematic"
    if used <= drawn:
        return "extracted layout"
    if used & drawn == drawn:
        return "extracted core, other leaves schematic"
    return "schematic, " + " and ".join(sorted(used & drawn)) + " extracted"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def status_text(line, spec):
    status = line["Status"] or "not measured"
    word = re.sub(r" (on the|\().*", "", status)
    if spec.get("stretch"):
        return f"{word} (stretch)"
    return word


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def run_folder(run_dir, bench, corner):
    folder = Path(run_dir) / "epicol" / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    return folder


def save(figure, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_ramp(run_dir, target, source):
    record = read_record(run_folder(run_dir, "ramp", "tt") / "ramp.dat")
    time_us = column(record, "time") * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    axes.plot(time_us, column(record, "v(out)"), label="out")
    axes.plot(time_us, column(record, "v(ota_out)"), label="ota_out")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"9-step ramp at gain 8, tt, {source}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize="small")
    save(figure, target)


def plot_settling(run_dir, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for corner in CORNERS:
        record = read_record(run_folder(run_dir, "settling", corner) / "settling.dat")
        time = column(record, "time")
        phase = column(record, "v(phi2)")
        out = column(record, "v(out)")
        rising = [index for index in range(1, len(time))
                  if phase[index - 1] < 0.5 * phase.max() <= phase[index]]
        if not rising:
            raise DatasheetError(f"settling {corner}: no phi2 edge")
        start = rising[-1]
        falling = [index for index in range(start + 1, len(time))
                   if phase[index - 1] >= 0.5 * phase.max() > phase[index]]
        end = falling[0] if falling else len(time)
        settled = time < time[end - 1] - 50e-9
        final = out[settled][-1]
        step = final - out[start - 1]
        if abs(step) < 0.5:
            raise DatasheetError(f"settling {corner}: step of {step:.3f} V")
        window = (time >= time[start]) & (time <= time[start] + 2e-6)
        error = 100 * abs(out[window] - final) / abs(step)
        axes.semilogy((time[window] - time[start]) * 1e6, error + 1e-4, label=corner)
    axes.axhline(0.1, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(1.0, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time after phi2 rises (us)")
    axes.set_ylabel("error at out (% of 1 V step)")
    axes.set_ylim(1e-3, 200)
    axes.set_title("Settling at out into 1 pF, gain 8")
    axes.grid(True, linewidth=0.3, which="both")
    axes.legend(fontsize="small")
    save(figure, target)


def read_figures(log, names):
    """Figures printed as 'name = number' in a bench's log; each name must be there."""
    if not log.is_file():
        raise DatasheetError(f"no log {log}")
    try:
        return parse_figures(log.read_text(), names, log)
    except BenchError as error:
        raise DatasheetError(str(error)) from error


def noise_terms(run_dir):
    names = [name for name, _ in NOISE_TERMS] + ["input_uv_rms"]
    return {corner: read_figures(run_folder(run_dir, "noise", corner) / "post.log", names)
            for corner in CORNERS}


def plot_noise(terms, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        heights = [terms[corner][name] for name, _ in NOISE_TERMS]
        places = [position + index * width for position in range(len(NOISE_TERMS))]
        axes.bar(places, heights, width, label=corner)
    axes.set_xticks([position + 0.4 - width / 2 for position in range(len(NOISE_TERMS))])
    axes.set_xticklabels([name.replace("_uv", "") for name, _ in NOISE_TERMS],
                         rotation=30, ha="right", fontsize="small")
    axes.set_ylabel("uV rms, input referred")
    axes.set_title("Noise terms at gain 8 (estimate from .noise plus kT/C)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize="small")
    save(figure, target)


def model_records(run_dir):
    records = {}
    for corner in CORNERS:
        path = run_folder(run_dir, "model", corner) / "model_rows.csv"
        try:
            rows = read_rows(path)
        except PlotError as error:
            raise DatasheetError(str(error)) from error
        records[corner] = [(row["transistor_out_v"], row["model_out_v"]) for row in rows]
    return records


MODEL_FIGURES = [
    ("gain_8",        "GAIN_8"),
    ("gain_4",        "GAIN_4"),
    ("gain_1",        "GAIN_1"),
    ("offset_mv",     "OFFSET (mV)"),
    ("shift_mv",      "SHIFT (mV)"),
    ("tau_ns",        "TAU_NS"),
    ("noise_uv",      "NOISE_UV"),
    ("early_lead_ns", "EARLY_LEAD_NS"),
    ("ramp_error_mv", "ramp error (mV)"),
]


def model_parameters(run_dir):
    names = [name for name, _ in MODEL_FIGURES]
    return {corner: read_figures(run_folder(run_dir, "model", corner) / "command.log", names)
            for corner in CORNERS}


def plot_model(records, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for corner in CORNERS:
        steps = range(1, len(records[corner]) + 1)
        error = [1e3 * (model - transistor) for transistor, model in records[corner]]
        axes.plot(steps, error, marker="o", markersize=3, label=corner)
    axes.axhline(2, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-2, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("ramp step")
    axes.set_ylabel("model - transistors at out (mV)")
    axes.set_title("Model against the extracted core, gain 8, at sample_sig")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small", ncol=5)
    save(figure, target)


def plot_layouts(layout_dir, targets):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise DatasheetError("PYTHON_EXE is not set, so the layouts can't be drawn")
    for cell, target in targets.items():
        gds = Path(layout_dir) / f"{cell}.gds"
        result = subprocess.run([python, "scripts/plot_layout.py", str(gds), str(target)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"plot_layout {cell}: {result.stderr.strip()}")


# ----------------------------------------------------------------------------
# Row timing from the sequencer
# ----------------------------------------------------------------------------

def row_timing(rtl):
    text = Path(rtl).read_text()
    found = dict(re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text))
    names = ["RST_PX_END", "PHI1_END", "TX_BEGIN", "TX_END", "SAMPLE_RST_AT",
             "PHI2_BEGIN", "SAMPLE_SIG_AT", "PHI2_END", "ROW_LAST", "STABLE_CYCLES"]
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{rtl}: no {', '.join(missing)}")
    return {name: int(found[name]) for name in names}


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def fmt(value):
    return f"{value:.4g}"


def corner_table(heading, entries, figures):
    """A table of figures by corner: a line for each (name, words) of entries."""
    lines = [f"| {heading} | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for name, words in entries:
        lines.append(f"| {words} | " + " | ".join(fmt(figures[corner][name])
                                                 for corner in CORNERS) + " |")
    return lines


def run_name(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the run: {error}") from error
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def corner_text(spec, line, config):
    bench = spec["figure"].split(".")[0]
    for entry in config.get("bench", []):
        if entry["name"] == bench and "no_corners" in entry:
            return "no analog corner"
    return line["Where"]


def electrical_table(rows, root):
    lines = ["| Row | Description | Limit | Worst | Unit | Corner | Status | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        spec, line = row["spec"], row["table"]
        lines.append("| {} | {} | {} | {} | {} | {} | {} | {} |".format(
            spec["name"], line["Row"], limit_text(spec), line["Worst"] or "none",
            line["Unit"], corner_text(spec, line, row["config"]), status_text(line, spec),
            source_of(spec, row["config"], root)))
    return lines


def write(args):
    root = Path(args.root)
    run_dir = Path(args.run_dir)
    doc = Path(args.output)
    plots = doc.parent / "datasheet"
    run = args.run or run_name(root)
    command = "`make test` (signoff run on every configuration)"

    config, rows = joined_rows(root / MAIN_CONFIG, run_dir)
    blocks = {cell: joined_rows(root / path, run_dir) for cell, path in BLOCK_CONFIGS.items()}
    names = [config["name"]] + [block[0]["name"] for block in blocks.values()]
    reports = {name: read_report(run_dir / name / "report.json") for name in names}
    verdicts = {name: report["verdict"] for name, report in reports.items()}
    areas = {}
    for cell, (block_config, _) in blocks.items():
        figures = reports[block_config["name"]]["figures"]
        key = f"{cell}.area_um2"
        if key not in figures:
            raise DatasheetError(f"{block_config['name']}: no {key} in its report")
        areas[cell] = figures[key]
    terms = noise_terms(run_dir)
    models = model_records(run_dir)
    parameters = model_parameters(run_dir)
    timing = row_timing(root / "rtl" / "sequencer.sv")

    ramp_rows = [row for row in rows if row["spec"]["figure"] == "ramp.steps_read"]
    if not ramp_rows:
        raise DatasheetError("no row reads ramp.steps_read")
    plot_ramp(run_dir, plots / "ramp_tt.png",
              source_of(ramp_rows[0]["spec"], ramp_rows[0]["config"], root))
    plot_settling(run_dir, plots / "settling.png")
    plot_noise(terms, plots / "noise_terms.png")
    plot_model(models, plots / "model.png")
    layouts = {cell: plots / f"layout_{cell}.png" for cell in BLOCK_CONFIGS}
    plot_layouts(args.layouts, layouts)

    corners = config["corner"]
    out = []
    add = out.append
    add("# epicol column readout channel")
    add("")
    add("<!-- Generated by scripts/datasheet.py from spec/table.md and report.json of "
        "the signoff run of each configuration and the records in its run folders. "
        "Do not edit; run `make datasheet`. -->")
    add("")
    add(f"Every figure in this datasheet comes from one run: {command} on {run}. ")
    add("Its verdicts were " + ", ".join(f"{name} {verdict}"
                                         for name, verdict in verdicts.items()) + ".")
    add("")

    add("## 1 Description")
    add("")
    add("epicol is one column readout channel for a CMOS image sensor on SKY130. A "
        "switched-capacitor correlated-double-sampling amplifier with gains of 1, 4 and 8 "
        "reads a 4T pixel through its column line, and a PMOS source follower drives the "
        "result into a 1 pF ADC load. The analog blocks run from 3.3 V on g5v0d10v5 devices "
        "and cap_mim_m3_1 capacitors. A 1.8 V sequencer on sky130_fd_sc_hd sets the phases "
        "of a 4 us row. The summing-node switch opens on an early phase, ahead of the input "
        "switch, so that its charge is the same in every row and CDS removes it.")
    add("")
    add("The block diagram shows the six leaves and the sequencer.")
    add("")
    add("```")
    add("                 S_in (sin)          sum                   ota_out")
    add(" pixel --- col --o/o---||C1||---------+------[- ota ]-------+------[buffer]--- out")
    add(" (bench)    |                         |  vref-[+    ]       |                   |")
    add("         [sink]                       +---||C2 bank||-------+  Cload          1 pF")
    add("            |                         +------o/o------------+")
    add("          isink                             S_rst (phi1e)")
    add("")
    add(" phi1, phi2, gain[1:0] (vddl) --> [clock_driver] --> phi1e, sin, selb, selcd (vdda)")
    add(" sequencer --> phi1, phi2, gain, sel, rst_px, tx, sample_rst, sample_sig")
    add("```")
    add("")
    add("In phi1 the pixel is reset and the OTA is in unity feedback. phi1e opens S_rst, "
        "then S_in opens and the pixel transfers its charge. In phi2 S_in closes again and "
        "the output is valid:")
    add("")
    add("    ota_out = vref + v_os - q_inj/C2 + (C1/C2) (v_rst - v_sig)")
    add("")
    add("C1 is 8 units and C2 is 1, 2 or 8 units of 125 fF for gains 8, 4 and 1.")
    add("")

    add("## 2 Pins")
    add("")
    add("The column has the ports below.")
    add("")
    add("| Pin | Direction | Level | Function |")
    add("|---|---|---|---|")
    for pin in [
        ("vdda, vssa", "supply", "3.0 to 3.6 V", "analog supply and ground"),
        ("vddl", "supply", "1.62 to 1.98 V", "logic side of the clock driver"),
        ("col", "inout", "0.7 V to vdda - 1.0 V", "column line, pixel source follower output"),
        ("vref", "input", "0.45 V", "OTA reset level"),
        ("isink, ibias", "input", "1 uA each, 0.8 to 1.2 uA",
         "bias currents into the sink and OTA mirrors"),
        ("phi1, phi2", "input", "vddl logic", "phase requests from the sequencer"),
        ("gain[1:0]", "input", "vddl logic", "gain code from the sequencer"),
        ("out", "output", "1.3 to 2.8 V", "buffered output into the 1 pF ADC load"),
    ]:
        add("| {} | {} | {} | {} |".format(*pin))
    add("")
    add("Above vdda - 1.0 V the sink's pull-down, which brings the column back from a "
        "stuck-high pixel, draws current from the column on top of the sink's bias "
        "current.")
    add("")
    add("The sequencer has the pins below, all at 1.8 V logic.")
    add("")
    add("| Pin | Direction | Function |")
    add("|---|---|---|")
    for pin in [
        ("clk", "input", "20 MHz row clock"),
        ("rst_n", "input", "asynchronous reset, active low"),
        ("start", "input", "rows run back to back while high"),
        ("gain_in[1:0]", "input", "asynchronous gain code: 00 gain 1, 01 gain 4, 10 gain 8, 11 invalid"),
        ("sel, rst_px, tx", "output", "pixel row select, reset and transfer, through a row driver at vdda"),
        ("phi1, phi2", "output", "phase requests to the column"),
        ("gain[1:0]", "output", "latched gain code to the column"),
        ("gain_invalid", "output", "code 11 was latched; the row runs at gain 8"),
        ("sample_rst, sample_sig", "output", "ADC strobes for the reset and signal reads"),
        ("busy", "output", "a row is running"),
    ]:
        add("| {} | {} | {} |".format(*pin))
    add("")

    add("## 3 Operating conditions")
    add("")
    add("Every row is judged at the corners below. res and cap follow the process corner.")
    add("")
    add("| Corner | Process | vdda (V) | vddl (V) | Temperature (C) | res, cap |")
    add("|---|---|---|---|---|---|")
    for corner in corners:
        add("| {} | {} | {} | {} | {} | {} |".format(
            corner["name"], corner["process"], corner["vdd"],
            corner.get("params", {}).get("vdd_logic", ""), corner["temp"],
            corner.get("res", "typical")))
    add("")
    add("The bias currents isink and ibias may each lie from 0.8 to 1.2 uA, so that a plain "
        "on-chip reference can feed them. The function, gain and settling rows are judged "
        "at both ends of that range at ss_hot and ff_cold, and the supply current at 1.2 uA "
        "at tt (rows function_bias, gain_bias, settling_bias and current_bias_high).")
    add("")
    add("The power-up rows (power_up_row2 and power_up_row2_3v0) hold for a vdda ramp from "
        "0 V of 20 us or longer. Their bench ramps vdda in 20 us, and no row judges another "
        "ramp. After a faster ramp the first rows read wrong while the sink's mirror gate "
        "settles; ramps of 2 us and of 100 ns were found to fail.")
    add("")

    add("## 4 Electrical characteristics")
    add("")
    add("The table holds every row of the column's sign-off. The worst figure is taken over "
        "the corners that the row names, and the corner column says where it falls. "
        "\"Extracted core\" means that the OTA, the switches and the capacitor array are "
        "simulated from their extracted layout and the sink, buffer and clock driver from "
        "their schematics, because only those three leaves are drawn. A stretch row gates "
        "nothing.")
    add("")
    out.extend(electrical_table(rows, root))
    add("")
    add("Each drawn leaf is also signed off alone from its extracted layout, with zero DRC "
        "errors and an LVS match.")
    add("")
    block_rows = []
    for cell, (block_config, block) in blocks.items():
        for row in block:
            row["cell"] = cell
            block_rows.append(row)
    add("| Leaf | Row | Description | Limit | Worst | Unit | Corner | Status |")
    add("|---|---|---|---|---|---|---|---|")
    for row in block_rows:
        spec, line = row["spec"], row["table"]
        add("| {} | {} | {} | {} | {} | {} | {} | {} |".format(
            row["cell"], spec["name"], line["Row"], limit_text(spec), line["Worst"],
            line["Unit"], line["Where"], status_text(line, spec)))
    add("")

    add("## 5 Noise")
    add("")
    add("ngspice has no periodic noise analysis and its devices are silent in transient, "
        "so the noise figure is an estimate from .noise in each phase plus kT/C terms, "
        "input referred at gain 8 with the pixel excluded (doc/noise.md defines the terms). "
        "The table gives each term at each corner of the run, in uV rms.")
    add("")
    out.extend(corner_table("Term", NOISE_TERMS + [("input_uv_rms", "total")], terms))
    add("")
    add("![Noise terms by corner](datasheet/noise_terms.png)")
    add("")

    add("## 6 Timing of a row")
    add("")
    period_ns = 50
    add(f"A row is {timing['ROW_LAST'] + 1} cycles of the 20 MHz clock. The events below "
        "are read from rtl/sequencer.sv; each output changes on the clock edge that starts "
        "its cycle.")
    add("")
    add("| Cycle | Time (us) | Event |")
    add("|---|---|---|")
    for cycle, event in [
        (0, "sel, rst_px and phi1 rise; the gain code is latched"),
        (timing["RST_PX_END"], "rst_px falls; the column settles to the reset level"),
        (timing["PHI1_END"], "phi1 falls: phi1e opens S_rst, then S_in opens"),
        (timing["TX_BEGIN"], "tx rises"),
        (timing["TX_END"], "tx falls; the column holds the signal level"),
        (timing["SAMPLE_RST_AT"], "sample_rst strobe (reset read in the hold)"),
        (timing["PHI2_BEGIN"], "phi2 rises: S_in closes and out settles"),
        (timing["SAMPLE_SIG_AT"], "sample_sig strobe (signal read)"),
        (timing["PHI2_END"], "phi2 falls"),
    ]:
        add(f"| {cycle} | {cycle * period_ns / 1000:.2f} | {event} |")
    add("")
    add("![9-step ramp at gain 8, tt](datasheet/ramp_tt.png)")
    add("")
    add("The ramp plot is the ramp bench of the run at tt, the extracted core read "
        "through the sequencer at gain 8: ota_out and out over the ten rows.")
    add("")
    add("![Settling at out](datasheet/settling.png)")
    add("")
    add("The settling plot is the settling bench of the run at every corner: the error at out after a "
        "1 V step at gain 8 into 1 pF, against the 0.1 % limit 1 us after phi2 rises.")
    add("")

    add("## 7 Gain pins")
    add("")
    stable = timing["STABLE_CYCLES"]
    add(f"gain_in[1:0] is asynchronous and passes through two flops. A code is latched at "
        f"the start of a row only after the synchronised code has been unchanged for "
        f"{stable} cycles, else the old code is kept. Because the pins are sampled, a code "
        f"on them for {stable - 1} cycles or more may be taken, and one for fewer is never "
        f"taken. The two bits of a change must be skewed by at most 4 cycles (200 ns). A "
        f"skewed change then reads the old or the new gain, never a third, and an 11 on the "
        f"pins for fewer than {stable - 1} cycles never raises gain_invalid. A change made "
        f"late in a row is taken one row later: a change is taken at a row start only if it "
        f"reaches the pins {stable + 1} cycles ({(stable + 1) * period_ns} ns) or more before "
        f"the clock edge that starts the row, two cycles for the flops and {stable - 1} for "
        f"the count.")
    add("")
    add("| Pin change | Rows that may follow |")
    add("|---|---|")
    add("| both bits together, or skewed by up to 4 cycles | old code, then new code |")
    add(f"| bits skewed by {stable - 1} cycles or more | old, middle or new code |")
    add(f"| 11 for fewer than {stable - 1} cycles | old code, gain_invalid low |")
    add("| 11 held over a row start | gain 8 with gain_invalid high |")
    add("")

    add("## 8 Model")
    add("")
    add("model/column.sv is a real-number model of the column at out. At each corner the "
        "model bench takes its gain, offset, buffer shift, time constant, noise and early "
        "lead from transistor runs of that corner on the extracted core, then drives the "
        "model with the column levels that the extracted column measured in its 9-step "
        "ramp, and compares out at the sample_sig instants. The table gives the "
        "parameters that the model bench of the run took at each corner, and the ramp "
        "error of the model row.")
    add("")
    out.extend(corner_table("Parameter", MODEL_FIGURES, parameters))
    add("")
    add("![Model against the transistors](datasheet/model.png)")
    add("")
    add("The plot is the model bench of the run at every corner: the model, with noise "
        "off, less the extracted column at out at each step of the ramp.")
    add("")

    add("## 9 Layout")
    add("")
    add("The OTA, the switches and the capacitor array are drawn by Magic Tcl scripts in "
        "mag/. The areas below are those of the run, and the views are drawn from the "
        "layouts that it signed off, by scripts/plot_layout.py.")
    add("")
    add("| Leaf | Area (um2) |")
    add("|---|---|")
    for cell in BLOCK_CONFIGS:
        add(f"| {cell} | {areas[cell]:.0f} |")
    add("")
    for cell, target in layouts.items():
        add(f"![{cell} layout](datasheet/{target.name})")
        add("")
    add("The sequencer goes through the stock OpenROAD flow for sky130hd; doc/flow.md gives "
        "its settings and figures.")
    add("")
    if (doc.parent / "flow_sequencer.png").is_file():
        add("![Routed sequencer](flow_sequencer.png)")
        add("")

    doc.write_text("\n".join(out))
    return doc


def read_report(path):
    """A signoff report.json, which must hold a verdict."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    report = json.loads(path.read_text())
    if not report.get("verdict"):
        raise DatasheetError(f"{path}: no verdict")
    report.setdefault("figures", {})
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run.")
    parser.add_argument("run_dir", help="signoff's output folder, build/signoff")
    parser.add_argument("output", help="the datasheet, doc/datasheet.md")
    parser.add_argument("--layouts", default="build/mag")
    parser.add_argument("--root", default=".")
    parser.add_argument("--run", help="name of the run, by default the git commit")
    args = parser.parse_args(argv)
    try:
        path = write(args)
    except (DatasheetError, RecordError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
