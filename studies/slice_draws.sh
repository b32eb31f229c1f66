#!/usr/bin/env bash
# Usage: studies/slice_draws.sh NAME SAMPLES
# Runs the write_mc deck over SAMPLES mismatch samples at ss -40 C 1.08 V on
# lcsram16x16_cross and, in a second copy, on lcsram16x16_cross_full, both
# from REV (default HEAD) in build/study/NAME, and prints the count, mean,
# sigma, worst and misses of 2.0 ns of each.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: studies/slice_draws.sh NAME SAMPLES"
name=${1:?$usage}
samples=${2:?$usage}
[[ $samples =~ ^[0-9]+$ ]] && [ "$samples" -ge 2 ] || { echo "slice_draws: SAMPLES is a count of 2 or more" >&2; exit 2; }
rev=$(git -C "$root" rev-parse --short "${REV:-HEAD}")

echo "# write_mc at ss -40 C 1.08 V, $samples samples, commit $rev"
for slice in lcsram16x16_cross lcsram16x16_cross_full; do
    work=$root/build/study/$name/$slice
    rm -rf "$work"
    mkdir -p "$work"
    git -C "$root" archive "$rev" | tar -x -C "$work"
    if [ "$slice" != lcsram16x16_cross ]; then
        # the mismatch deck and its bench entry on the slice with every WWL driver whole
        sed -i "s/ lcsram16x16_cross\$/ $slice/" "$work/benches/write.sp"
        sed -i "/^name = \"write_mc\"/,/^cell/ s/^cell = \"lcsram16x16_cross\"/cell = \"$slice\"/" "$work/signoff/lcsram.toml"
        sed -i "/^name = \"write\"\$/,/^cell/ s/^cell = \"lcsram16x16_cross\"/cell = \"$slice\"/" "$work/signoff/lcsram.toml"
        grep -q " $slice\$" "$work/benches/write.sp" || { echo "slice_draws: the deck still names the bench slice" >&2; exit 1; }
    fi
    (
        cd "$work"
        mkdir -p build
        make all >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }
        # a missed row ends signoff sim with exit 1, which is a result here
        signoff sim signoff/lcsram.toml write_mc --corner ss --at temp=-40 --at vdd=1.08 --samples "$samples" \
            >build/study.log 2>&1 || true
        for run in build/signoff/lcsram.sim.write_mc/spec/write_mc/*_sample_*; do
            echo "${run##*_sample_} $(sed -n 's/^write_ns = //p' "$run/run.log")"
        done | awk 'NF == 2' >build/write_ns.txt
        count=$(wc -l <build/write_ns.txt)
        [ "$count" -eq "$samples" ] || { echo "slice_draws: $slice gave $count of $samples samples (build/study/$name/$slice/build/study.log)" >&2; exit 1; }
        awk -v slice="$slice" '{n++; s+=$2; q+=$2*$2; if ($2>w) {w=$2; ws=$1}; if ($2>2.0) m++}
            END {mean=s/n; printf "%s | %d samples | mean %.4f ns | sigma %.4f ns | worst %.4f ns (sample %s) | over 2.0 ns %d\n",
                 slice, n, mean, sqrt((q-n*mean*mean)/(n-1)), w, ws, m}' build/write_ns.txt
    )
done
