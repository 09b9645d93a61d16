#!/usr/bin/env bash
# Shortest benches at the corner crossings, run by hand outside CI
set -u
cd "$(dirname "$0")/.."
export PATH="$PWD/.venv/bin:$PATH"

config=crossings/crossings.toml
out=build/crossings
crossings=(ss_cold_3v6 ff_hot_3v0 ff_passives_high ss_passives_low sf_cold fs_cold)
slots=2

mkdir -p "$out/logs"
: > "$out/status.txt"
failed=0
begin=$SECONDS

# Each run gets its own --out folder because signoff empties it first, and the console
# log is kept beside that folder, not inside it.
run() {
    local crossing=$1 bench=$2 tag=$3
    shift 3
    local name=${crossing}_${tag} start=$SECONDS status
    local command=(signoff sim "$config" "$bench" --corner "$crossing" --samples 0 -j 1
                   --out "$out/$name" "$@")
    "${command[@]}" > "$out/logs/$name.log" 2>&1
    status=$?
    printf '%-30s exit %d  %4d s  %s\n' "$name" "$status" $((SECONDS - start)) "${command[*]}" \
        >> "$out/status.txt"
    return $status
}

queue() {
    while (( $(jobs -rp | wc -l) >= slots )); do
        wait -n
    done
    run "$@" &
}

for crossing in "${crossings[@]}"; do
    queue "$crossing" compression compression
    queue "$crossing" switch_op switch_op
    queue "$crossing" rf rf
    queue "$crossing" pump pump_vref1176 --at vref=1.176
    queue "$crossing" pump pump_vref1224 --at vref=1.224
done
for job in $(jobs -rp); do
    wait "$job"
done
grep -qv ' exit 0 ' "$out/status.txt" && failed=1

echo "wall time $((SECONDS - begin)) s" | tee -a "$out/status.txt"
exit $failed
