#!/usr/bin/env bash
# Usage: studies/step_study.sh NAME BENCH CORNER TEMP VDD LABEL=SED ...
# For each variant, a copy of the project at REV (default HEAD) in
# build/study/NAME/LABEL has benches/BENCH.sp, or DECK where it is set, edited
# by the sed expression SED (an empty one keeps the deck), runs BENCH with signoff sim at CORNER,
# TEMP and VDD (SAMPLES mismatch samples, default none) and prints the
# figures of every run and the user CPU seconds of the whole signoff sim.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: studies/step_study.sh NAME BENCH CORNER TEMP VDD LABEL=SED ..."
name=${1:?$usage}
bench=${2:?$usage}
corner=${3:?$usage}
temp=${4:?$usage}
vdd=${5:?$usage}
shift 5
[ $# -gt 0 ] || { echo "step_study: no variant given" >&2; exit 2; }
rev=$(git -C "$root" rev-parse --short "${REV:-HEAD}")

echo "# $bench at $corner $temp C $vdd V, ${SAMPLES:-0} samples, commit $rev"
for variant in "$@"; do
    label=${variant%%=*}
    edit=${variant#*=}
    [ -n "$label" ] && [ "$label" != "$variant" ] || { echo "step_study: $variant is not LABEL=SED" >&2; exit 2; }
    work=$root/build/study/$name/$label
    rm -rf "$work"
    mkdir -p "$work"
    git -C "$root" archive "$rev" | tar -x -C "$work"
    deck=$work/${DECK:-benches/$bench.sp}
    [ -f "$deck" ] || { echo "step_study: no deck ${DECK:-benches/$bench.sp}" >&2; exit 1; }
    if [ -n "$edit" ]; then
        cp "$deck" "$work/build.deck.orig"
        sed -i -e "$edit" "$deck"
        ! cmp -s "$deck" "$work/build.deck.orig" || { echo "step_study: $label leaves the deck as it was" >&2; exit 1; }
    fi
    (
        cd "$work"
        mkdir -p build
        make all >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }
        # a missed row ends signoff sim with exit 1, which is a result here
        /usr/bin/time -o build/study.time -f %U signoff sim signoff/lcsram.toml "$bench" --corner "$corner" \
            --at temp="$temp" --at vdd="$vdd" --samples "${SAMPLES:-0}" >build/study.log 2>&1 || true
        runs=$(grep -c "^$bench $corner" build/study.log || true)
        [ "$runs" -gt 0 ] || { echo "step_study: $label printed no run (build/study/$name/$label/build/study.log)" >&2; exit 1; }
        grep "^$bench $corner" build/study.log | sed "s/^/$label | /"
        echo "$label | cpu $(tail -n 1 build/study.time) s"
    )
done
