# ============================================================================
# test_datasheet.py  -  tests of the datasheet's readers
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = {"sink", "ota", "sc_caps", "sc_switches", "clock_driver", "buffer"}
HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")


def test_deck_leaves_through_includes_and_continuations():
    found = datasheet.deck_leaves("tests/cases/datasheet/deck.spice", LEAVES, ROOT)
    assert found == {"buffer", "sink", "ota"}


def test_source_names_the_drawn_leaves():
    config = {"library": {"cells": sorted(LEAVES)},
              "cell": [{"name": "ota", "layout": "x.gds"}, {"name": "sc_caps", "layout": "y.gds"}],
              "bench": [{"name": "deck", "deck": "tests/cases/datasheet/deck.spice"}]}
    spec = {"name": "row", "figure": "deck.value"}
    assert datasheet.source_of(spec, config, ROOT) == "schematic, ota extracted"
    config["cell"] = [{"name": "ota", "layout": "x.gds"}]
    assert datasheet.source_of(spec, config, ROOT) == "extracted core, other leaves schematic"
    config["cell"] = []
    assert datasheet.source_of(spec, config, ROOT) == "schematic"


def test_source_of_a_bench_with_no_deck_fails():
    config = {"library": {"cells": sorted(LEAVES)}, "bench": []}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of({"name": "row", "figure": "none.value"}, config, ROOT)


def test_table_reads_rows(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| gain error | at most 1.5 | 0.31 | % | ff_hot | 0.25 | 0.31 | met |\n")
    rows = datasheet.read_table(path)
    assert rows == [{"Row": "gain error", "Limit": "at most 1.5", "Worst": "0.31", "Unit": "%",
                     "Where": "ff_hot", "Least": "0.25", "Greatest": "0.31", "Status": "met"}]


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n",
                                  HEADER + "| gain error | at most 1.5 | 0.31 |\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(tmp_path / "none.md")


def test_values_read_and_garbled_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,0.25,%,schematic\ngain,ff_hot,0.31,%,schematic\n")
    assert datasheet.read_values(path) == {"gain": [("tt", 0.25, "schematic"),
                                                    ("ff_hot", 0.31, "schematic")]}
    path.write_text("row,where,value,unit,netlist\ngain,tt,low,%,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_status_and_limit_words():
    assert datasheet.status_text({"Status": "met on the schematic"}, {}) == "met"
    assert datasheet.status_text({"Status": "missed on the schematic (stretch)"},
                                 {"stretch": True}) == "missed (stretch)"
    assert datasheet.status_text({"Status": ""}, {}) == "not measured"
    assert datasheet.limit_text({"min": 60}) == "at least 60"
    assert datasheet.limit_text({"max": 0.1}) == "at most 0.1"


def test_row_timing_from_the_rtl():
    timing = datasheet.row_timing(ROOT / "rtl" / "sequencer.sv")
    assert timing["PHI1_END"] == 20 and timing["PHI2_BEGIN"] == 36
    assert timing["SAMPLE_SIG_AT"] == 76 and timing["STABLE_CYCLES"] == 7


def test_row_timing_with_a_missing_event_fails(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("localparam int ROW_LAST = 79;\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_timing(path)


def test_figures_read_from_a_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("noise: header\nsink_uv = 46.33\ninput_uv_rms = 1.61e2\n")
    assert datasheet.read_figures(log, ["sink_uv", "input_uv_rms"]) == {
        "sink_uv": 46.33, "input_uv_rms": 161.0}


def test_figures_missing_or_garbled_fail(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("sink_uv = high\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(log, ["sink_uv"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(tmp_path / "none.log", ["sink_uv"])
