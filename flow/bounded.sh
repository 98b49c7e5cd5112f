#!/bin/sh
# ============================================================================
# bounded.sh  -  one flow step under a time limit, retried once
# ============================================================================
#
# usage: bounded.sh STEP SECONDS COMMAND [ARGUMENT ...]
#
# Exit 124 or 137 from timeout is a hang. A hung step is run once more; a
# step that fails by itself is not, and its status is passed on.
set -u

if [ $# -lt 3 ]; then
    echo "bounded.sh: usage: bounded.sh STEP SECONDS COMMAND [ARGUMENT ...]" >&2
    exit 2
fi
step=$1
limit=$2
shift 2
case $limit in
    ''|*[!0-9]*|0)
        echo "bounded.sh: the limit '$limit' is not a whole number of seconds" >&2
        exit 2 ;;
esac

# timeout signals the whole process group, so the helpers a step started
# (yosys-abc under Yosys) end with it. Ten seconds after TERM comes KILL.
attempt=1
while :; do
    timeout -k 10 "$limit" "$@"
    status=$?
    case $status in
        124|137) ;;
        *) exit $status ;;
    esac
    if [ $attempt -ge 2 ]; then
        echo "bounded.sh: $step hung again after $limit s, giving up" >&2
        exit 1
    fi
    echo "bounded.sh: $step hung after $limit s, retrying once" >&2
    attempt=2
done
