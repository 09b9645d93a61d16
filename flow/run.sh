#!/usr/bin/env bash
# Bench flow: tr_control through ORFS on sky130hd, then the final layout timed at the slow and fast corners
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"

: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point to the kit}"
for tool in make yosys openroad klayout python3 /usr/bin/time; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile under $FLOW_HOME" >&2; exit 1; }

# a sign-off run gives the bench its own folder; make flow uses build/flow
WORK="${SIGNOFF_DIR:-$ROOT/build}/flow"
RESULTS="$WORK/results/sky130hd/tr_control/base"
rm -rf "$WORK"
mkdir -p "$WORK"

# make runs inside build/flow, so that whatever the tools write to their working directory stays
# there. It runs without -j, and NUM_CORES caps OpenROAD's threads.
orfs=(make -C "$WORK" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK"
      FLOW_VARIANT=base NUM_CORES=2)

# KLayout and Qt keep settings under HOME, so the run gets a home of its own.
export PYTHONDONTWRITEBYTECODE=1
export HOME="$WORK/home" XDG_RUNTIME_DIR="$WORK/runtime"
mkdir -p "$HOME"
mkdir -m 700 "$XDG_RUNTIME_DIR"

# ORFS
status=0
/usr/bin/time -f "%e %U %S" -o "$WORK/make.time" "${orfs[@]}" finish > "$WORK/make.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -40 "$WORK/make.log" >&2
    echo "flow: ORFS stopped with status $status, see $WORK/make.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
    test -s "$RESULTS/$file" || { echo "flow: $RESULTS/$file is missing" >&2; exit 1; }
done

# Final timing
# One session for each corner, with the Liberty file that the flow used for it.
export FINAL_ODB="$RESULTS/6_final.odb" FINAL_SPEF="$RESULTS/6_final.spef"
export TR_CONTROL_SDC="$ROOT/flow/tr_control.sdc" ANTENNA_REPORT="$WORK/final_antennas.rpt"
for corner in slow fast; do
    variable="${corner^^}_LIB_FILES"
    CORNER_LIB=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    test -f "$CORNER_LIB" || { echo "flow: $variable is not a single Liberty file" >&2; exit 1; }
    export CORNER_LIB CORNER_NAME=$corner
    openroad -exit -no_init -threads 2 "$ROOT/flow/final_timing.tcl" > "$WORK/final_$corner.log" 2>&1 || {
        tail -20 "$WORK/final_$corner.log" >&2
        echo "flow: final timing at the $corner corner failed" >&2
        exit 1
    }
done

python3 "$ROOT/flow/figures.py" "$WORK"
