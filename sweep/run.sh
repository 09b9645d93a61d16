#!/usr/bin/env bash
# The rf bench at the sweep's corners in one signoff call, then doc/sweep.rst from its logs
set -u
cd "$(dirname "$0")/.."
export PATH="$PWD/.venv/bin:$PATH"

config=sweep/sweep.toml
out=build/sweep
jobs=${1:-6}
corners=${2:-}

# stale configuration
mkdir -p "$out"
python3 sweep/corners.py "$out/sweep.toml" || exit 1
if ! cmp -s "$out/sweep.toml" "$config"; then
    echo "$config differs from what sweep/corners.py writes; run python3 sweep/corners.py" >&2
    exit 1
fi

made="make sweep SWEEP_JOBS=$jobs${corners:+ SWEEP_CORNERS=$corners}"
if [[ -z $corners ]]; then
    corners=$(python3 sweep/table.py --corners) || exit 1
fi

# One call for every corner, so the drawn cells are extracted once. The record goes beside
# the run folder because signoff empties that folder first.
command=(signoff sim "$config" rf --corner "$corners" --samples 0 -j "$jobs" --out "$out/rf")
rm -f "$out"/{date,make,command,corners,time,status}.txt
date -u '+%Y-%m-%d' > "$out/date.txt"
echo "$made" > "$out/make.txt"
echo "${command[*]}" > "$out/command.txt"
tr ',' '\n' <<< "$corners" > "$out/corners.txt"
/usr/bin/time -f 'wall %e s, user %U s, system %S s' -o "$out/time.txt" \
    "${command[@]}" > "$out/console.log" 2>&1
status=$?
echo "$status" > "$out/status.txt"
echo "signoff sim exit $status, $(cat "$out/time.txt")"

python3 sweep/table.py "$out" doc/sweep.rst || status=1
exit $status
