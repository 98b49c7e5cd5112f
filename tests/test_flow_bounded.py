# ============================================================================
# test_flow_bounded.py  -  flow step under a time limit, retried once
# ============================================================================
import os
import subprocess
import time
from pathlib import Path

import pytest

BOUNDED = Path(__file__).resolve().parents[1] / "flow" / "bounded.sh"


def bounded(*args, timeout=60):
    return subprocess.run(["sh", str(BOUNDED), *args], capture_output=True,
                          text=True, timeout=timeout)


def step(tmp_path, body):
    """A shell step that counts its starts in tmp_path/starts."""
    script = tmp_path / "step.sh"
    script.write_text(f'echo start >> "{tmp_path}/starts"\n{body}\n')
    return ["sh", str(script)]


def starts(tmp_path):
    path = tmp_path / "starts"
    return len(path.read_text().splitlines()) if path.exists() else 0


# ----------------------------------------------------------------------------
# Normal steps
# ----------------------------------------------------------------------------

def test_step_that_returns_runs_once(tmp_path):
    result = bounded("synthesis", "5", *step(tmp_path, "echo done"))
    assert result.returncode == 0
    assert result.stdout == "done\n"
    assert "retrying" not in result.stderr
    assert starts(tmp_path) == 1


def test_step_that_fails_is_not_retried(tmp_path):
    result = bounded("synthesis", "5", *step(tmp_path, "exit 3"))
    assert result.returncode == 3
    assert "retrying" not in result.stderr
    assert starts(tmp_path) == 1


# ----------------------------------------------------------------------------
# Hangs
# ----------------------------------------------------------------------------

def test_step_that_hangs_once_is_retried(tmp_path):
    body = f'[ "$(wc -l < "{tmp_path}/starts")" -ge 2 ] || sleep 30'
    begin = time.monotonic()
    result = bounded("synthesis", "1", *step(tmp_path, body))
    assert result.returncode == 0
    assert "bounded.sh: synthesis hung after 1 s, retrying once" in result.stderr
    assert "giving up" not in result.stderr
    assert starts(tmp_path) == 2
    assert time.monotonic() - begin < 10


def test_step_that_hangs_twice_fails(tmp_path):
    begin = time.monotonic()
    result = bounded("synthesis", "1", *step(tmp_path, "sleep 30"))
    assert result.returncode == 1
    assert "retrying once" in result.stderr
    assert "bounded.sh: synthesis hung again after 1 s, giving up" in result.stderr
    assert starts(tmp_path) == 2
    assert time.monotonic() - begin < 10


def test_helper_process_ends_with_the_step(tmp_path):
    # Like yosys-abc under Yosys: a child of the step that would outlive it.
    pids = tmp_path / "pids"
    body = f'sleep 60 & echo $! >> "{pids}"; wait'
    result = bounded("synthesis", "1", *step(tmp_path, body))
    assert result.returncode == 1
    children = [int(line) for line in pids.read_text().split()]
    assert len(children) == 2
    time.sleep(0.5)
    for pid in children:
        assert not Path(f"/proc/{pid}").exists() or \
            Path(f"/proc/{pid}/stat").read_text().split()[2] == "Z"


def test_step_that_ignores_term_is_killed(tmp_path):
    result = bounded("synthesis", "1", *step(tmp_path, "trap '' TERM; sleep 30"),
                     timeout=60)
    assert result.returncode == 1
    assert "giving up" in result.stderr
    assert starts(tmp_path) == 2


# ----------------------------------------------------------------------------
# Garbled calls
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("args", [
    ("synthesis", "5"),
    ("synthesis", "abc", "true"),
    ("synthesis", "0", "true"),
    ("synthesis", "", "true"),
])
def test_garbled_call_fails(args):
    result = bounded(*args)
    assert result.returncode == 2
    assert "bounded.sh:" in result.stderr


def test_missing_command_fails(tmp_path):
    result = bounded("synthesis", "5", str(tmp_path / "no_such_command"))
    assert result.returncode != 0
