#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

# a fresh run every time, so that no stage is taken from an older one
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# A make above this script (make test) would hand its flags and jobserver to ORFS through MAKEFLAGS,
# so ORFS starts with none.
start=$(date +%s)
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        GULVO_ROOT="$root" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: ORFS failed, log in $work/flow.log" >&2
    exit 1
fi
seconds=$(( $(date +%s) - start ))

# figures only once every report has been read
cd "$root"
figures=$(python3 flow/report.py "$work")
echo "$figures"
echo "flow_seconds = $seconds"
