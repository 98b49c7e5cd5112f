#!/bin/sh
# ============================================================================
# run.sh  -  stock OpenROAD flow of the sequencer and its figures
# ============================================================================
set -eu

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$SIGNOFF_DIR/orfs
log=$SIGNOFF_DIR/flow.log

# Fresh work folder
# The flow's make rules do not depend on the configuration, so every run
# starts from the RTL. Some steps write into the current folder, Yosys keeps
# a history in the state folder and the GUI that saves the flow's images
# wants a runtime folder, so all of them are kept inside the run folder.
session=$SIGNOFF_DIR/session
rm -rf "$work" "$session"
mkdir -p "$work" "$session/state" "$session/tmp"
mkdir -m 700 "$session/runtime"
export XDG_STATE_HOME="$session/state"
export XDG_RUNTIME_DIR="$session/runtime"
export TMPDIR="$session/tmp"
cd "$work"

# Synthesis, bounded
# Yosys and its yosys-abc have once waited on each other forever after ABC
# had written its result. Synthesis normally takes about 10 s, so a hang is
# cut at 300 s and the step is run once more from a clean state.
set -- -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$work" NUM_CORES=2
if ! sh "$root/flow/bounded.sh" synthesis 300 \
        make "$@" clean_synth synth > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "run.sh: synthesis failed, log in $log" >&2
    exit 1
fi
grep '^bounded.sh:' "$log" >&2 || true

# Rest of the flow and KLayout DRC
if ! make "$@" finish drc >> "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "run.sh: the flow failed, log in $log" >&2
    exit 1
fi

# Figures
exec python3 "$root/scripts/flow_report.py" "$work"
