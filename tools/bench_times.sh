#!/usr/bin/env bash
# Usage: tools/bench_times.sh [BENCH ...]
# Reruns, one at a time and on one core, each corner run that the last
# `signoff run signoff/lcsram.toml` left in build/signoff/lcsram/spec, and
# prints the CPU seconds of each. Mismatch samples are summed per corner.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
spec=$root/build/signoff/lcsram/spec
init=$root/build/signoff/lcsram/spice/.spiceinit
[ -d "$spec" ] && [ -f "$init" ] || { echo "bench_times: run signoff run signoff/lcsram.toml first" >&2; exit 1; }
benches=("$@")
[ ${#benches[@]} -gt 0 ] || mapfile -t benches < <(ls "$spec" | while read -r name; do [ -d "$spec/$name" ] && echo "$name"; done)

printf '%-12s %-28s %6s %10s\n' bench run runs cpu_s
for bench in "${benches[@]}"; do
    [ -d "$spec/$bench" ] || { echo "bench_times: no runs of $bench" >&2; exit 1; }
    declare -A total=() count=()
    for run in "$spec/$bench"/*/; do
        name=$(basename "$run")
        group=${name%_sample_*}
        [ "$group" != "$name" ] && group="$group mismatch"
        cp "$init" "$run/.spiceinit"
        (cd "$run" && /usr/bin/time -o time.txt -f '%U %S' taskset -c 0 ngspice -b run.sp >/dev/null 2>&1) ||
            { echo "bench_times: $run failed" >&2; exit 1; }
        cpu=$(awk '{printf "%.2f", $1 + $2}' "$run/time.txt")
        rm -f "$run/time.txt" "$run/.spiceinit"
        total[$group]=$(awk -v a="${total[$group]:-0}" -v b="$cpu" 'BEGIN {printf "%.2f", a + b}')
        count[$group]=$(( ${count[$group]:-0} + 1 ))
    done
    for group in $(printf '%s\n' "${!total[@]}" | tr ' ' '#' | sort); do
        key=${group//#/ }
        printf '%-12s %-28s %6d %10s\n' "$bench" "$key" "${count[$key]}" "${total[$key]}"
    done
    unset total count
done
