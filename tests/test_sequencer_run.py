# ============================================================================
# test_sequencer_run.py  -  figure lines of verif/run.sh
# ============================================================================
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "verif" / "run.sh"

# Stand-ins for Icarus: iverilog writes the named output, vvp prints
# $FAKE_OUT_<bench> and exits with $FAKE_RC_<bench>.
FAKE_IVERILOG = """#!/bin/sh
if [ -n "${FAKE_COMPILE_FAIL:-}" ]; then
    echo "syntax error" >&2
    exit 1
fi
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then
        shift
        : > "$1"
    fi
    shift
done
"""

FAKE_VVP = """#!/bin/sh
name=$(basename "$2" .vvp)
eval "text=\\${FAKE_OUT_$name:-}"
eval "code=\\${FAKE_RC_$name:-0}"
printf '%b' "$text"
exit "$code"
"""

GOOD_BENCH = "FAIL skew 2, row 7: gain 1 latched, expected gain 4\\nfailures = 1\\n"
GOOD_RESET = "unknown_outputs = 0\\n"


@pytest.fixture
def tools(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = folder / name
        path.write_text(text)
        path.chmod(0o755)
    return folder


def run(tmp_path, tools, bench=GOOD_BENCH, reset=GOOD_RESET, signoff_dir=True, **extra):
    env = dict(os.environ)
    env["PATH"] = f"{tools}:{env['PATH']}"
    env["FAKE_OUT_sequencer_tb"] = bench
    env["FAKE_OUT_reset_tb"] = reset
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        env["SIGNOFF_DIR"] = str(tmp_path / "run")
    env.update(extra)
    return subprocess.run(["sh", str(RUN)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_both_lines_pass_through(tmp_path, tools):
    result = run(tmp_path, tools)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 1\nunknown_outputs = 0\n"
    assert "gain 1 latched" in result.stderr


def test_missing_reset_line_fails(tmp_path, tools):
    result = run(tmp_path, tools, reset="done\\n")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_bench_line_fails(tmp_path, tools):
    result = run(tmp_path, tools, bench="FAIL x, row 1: y\\n")
    assert result.returncode != 0
    assert "failures" not in result.stdout


@pytest.mark.parametrize("bench", [
    "failures = many\\n",
    "failures = -1\\n",
    "failures = 2.5\\n",
    "failures = 0\\nfailures = 0\\n",
    "xfailures = 0\\n",
])
def test_garbled_or_repeated_line_fails(tmp_path, tools, bench):
    result = run(tmp_path, tools, bench=bench)
    assert result.returncode != 0
    assert not result.stdout.startswith("failures")


def test_crash_after_line_fails(tmp_path, tools):
    result = run(tmp_path, tools, bench="failures = 0\\n", FAKE_RC_sequencer_tb="139")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_compile_error_fails(tmp_path, tools):
    result = run(tmp_path, tools, FAKE_COMPILE_FAIL="1")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "syntax error" in result.stderr


def test_no_signoff_dir_fails(tmp_path, tools):
    result = run(tmp_path, tools, signoff_dir=False)
    assert result.returncode != 0
    assert result.stdout == ""
