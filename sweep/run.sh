#!/usr/bin/env bash
# One bench at the sweep's corners in one signoff call, then its document from the logs
set -u
cd "$(dirname "$0")/.."
export PATH="$PWD/.venv/bin:$PATH"

config=sweep/sweep.toml
bench=${1:?usage: sweep/run.sh rf|pump JOBS [CORNERS [VREFS]]}
jobs=${2:-6}
corners=${3:-}
vrefs=${4:-}

# each bench's target, folder, table and document
case $bench in
    rf)
        target=sweep variable=SWEEP out=build/sweep table=sweep/table.py doc=doc/sweep.rst
        extra=()
        ;;
    pump)
        target=pump-sweep variable=PUMP_SWEEP out=build/pump_sweep table=sweep/pump_table.py
        doc=doc/pump_sweep.rst
        # every VREF value of the rows, or those given (the table names the rows' values left out)
        at=$(python3 "$table" --at) || exit 1
        [[ -n $vrefs ]] && at="vref=$vrefs"
        extra=(--at "$at")
        ;;
    *)
        echo "sweep/run.sh: no sweep of bench $bench" >&2
        exit 1
        ;;
esac

# stale configuration
mkdir -p "$out"
python3 sweep/corners.py "$out/sweep.toml" || exit 1
if ! cmp -s "$out/sweep.toml" "$config"; then
    echo "$config differs from what sweep/corners.py writes; run python3 sweep/corners.py" >&2
    exit 1
fi

made="make $target ${variable}_JOBS=$jobs${corners:+ ${variable}_CORNERS=$corners}${vrefs:+ ${variable}_VREFS=$vrefs}"
if [[ -z $corners ]]; then
    corners=$(python3 sweep/table.py --corners) || exit 1
fi

# One call for every corner, so the drawn cells are extracted once. The record goes beside
# the run folder because signoff empties that folder first.
command=(signoff sim "$config" "$bench" --corner "$corners" --samples 0 -j "$jobs" --out "$out/$bench"
         "${extra[@]}")
rm -f "$out"/{date,make,command,corners,time,status,processor}.txt
date -u '+%Y-%m-%d' > "$out/date.txt"
echo "$made" > "$out/make.txt"
echo "${command[*]}" > "$out/command.txt"
tr ',' '\n' <<< "$corners" > "$out/corners.txt"
echo "$(sed -n 's/^model name\s*:\s*//p' /proc/cpuinfo | head -1), $(nproc) logical CPUs" > "$out/processor.txt"
/usr/bin/time -f 'wall %e s, user %U s, system %S s' -o "$out/time.txt" \
    "${command[@]}" > "$out/console.log" 2>&1
status=$?
echo "$status" > "$out/status.txt"
echo "signoff sim exit $status, $(cat "$out/time.txt")"

python3 "$table" "$out" "$doc" || status=1
exit $status
