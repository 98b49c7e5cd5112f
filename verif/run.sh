#!/bin/sh
# ============================================================================
# run.sh - sequencer bench and reset test in Icarus
# ============================================================================

set -u

if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "run.sh: SIGNOFF_DIR is not set" >&2
    exit 2
fi

root=$(pwd)
mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" || exit 2

# ----------------------------------------------------------------------------
# One bench: compile, run, take its figure line
# ----------------------------------------------------------------------------

# run_bench NAME TOP FIGURE SOURCE...
run_bench() {
    name=$1
    top=$2
    figure=$3
    shift 3

    if ! iverilog -g2012 -Wall -o "$name.vvp" -s "$top" "$@" > "$name.compile.log" 2>&1; then
        echo "run.sh: $name did not compile" >&2
        cat "$name.compile.log" >&2
        return 1
    fi

    if ! vvp -n "$name.vvp" > "$name.log" 2>&1; then
        echo "run.sh: $name stopped with an error" >&2
        tail -n 20 "$name.log" >&2
        return 1
    fi

    grep -E '^(FAIL|UNKNOWN) ' "$name.log" >&2

    # Exactly one line, and a whole number, or the run counts as failed
    count=$(grep -c "^$figure = " "$name.log")
    line=$(grep -E "^$figure = [0-9]+\$" "$name.log")
    if [ "$count" -ne 1 ] || [ -z "$line" ]; then
        echo "run.sh: $name printed no single '$figure = N' line" >&2
        return 1
    fi
    echo "$line"
}

# ----------------------------------------------------------------------------
# Sequencer bench and reset test
# ----------------------------------------------------------------------------

status=0

run_bench sequencer_tb sequencer_tb failures \
    "$root/rtl/sequencer.sv" "$root/model/column.sv" "$root/verif/sequencer_tb.sv" \
    || status=1

run_bench reset_tb reset_tb unknown_outputs \
    "$root/rtl/sequencer.sv" "$root/verif/reset_tb.sv" \
    || status=1

exit $status
