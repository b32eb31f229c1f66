#!/usr/bin/env bash
# Usage: studies/mw_write_study.sh NAME MW_W/MW_L ...
# For each write device size, a copy of the project at REV (default HEAD) in
# build/study/NAME/W_L runs the leak bench on the extracted cell at tt and the
# write of 1 after a read (write_mc) on the extracted cross slice at ss -40 C
# 1.08 V over 40 mismatch samples, and prints one line.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
name=${1:?usage: studies/mw_write_study.sh NAME MW_W/MW_L ...}
shift
[ $# -gt 0 ] || { echo "mw_write_study: no size given" >&2; exit 2; }
for size in "$@"; do
    [[ $size =~ ^[0-9.]+/[0-9.]+$ ]] || { echo "mw_write_study: $size is not MW_W/MW_L" >&2; exit 2; }
done

echo "# MW W/L | standby_ratio at tt | write_mc.write_ns at ss -40 C: least and greatest of 40 samples, samples over 2.0 ns"
for size in "$@"; do
    IFS=/ read -r width length <<<"$size"
    work=$root/build/study/$name/${width}_$length
    rm -rf "$work"
    mkdir -p "$work"
    git -C "$root" archive "${REV:-HEAD}" | tar -x -C "$work"
    dict=$work/blocks/lcsram16x16.tcl
    sed -i -E "/^ *write *\{/ s/ w [0-9.]+ l [0-9.]+/ w $width l $length/" "$dict"
    grep -q "write *{model sg13_lv_nmos w $width l $length}" "$dict" || { echo "mw_write_study: MW not set in the dict" >&2; exit 1; }
    (
        cd "$work"
        mkdir -p build
        make all update-netlist >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }

        # a missed row ends signoff sim with exit 1, which is a result here
        signoff sim signoff/lcsram.toml leak --corner tt --samples 0 >build/leak.log 2>&1 || true
        ratio=$(sed -n 's/^row standby_ratio, [^:]*: \([^ ]*\) .*/\1/p' build/leak.log | head -1)
        signoff sim signoff/lcsram.toml write_mc --corner ss --at temp=-40 --at vdd=1.08 --samples 40 >build/write_mc.log 2>&1 || true
        runs=build/signoff/lcsram.sim.write_mc/spec/write_mc
        values=$(cat $runs/ss_temp_-40.0_vdd_1.08_sample_*/run.log | sed -n 's/^write_ns = //p' | sort -g)
        count=$(grep -c . <<<"$values" || true)
        least=$(head -1 <<<"$values")
        worst=$(tail -1 <<<"$values")
        over=$(awk '$1 > 2.0' <<<"$values" | grep -c . || true)
        for value in "$ratio" "$least" "$worst"; do
            [ -n "$value" ] || { echo "mw_write_study: a figure is missing for $size (logs in $work/build)" >&2; exit 1; }
        done
        [ "$count" = 40 ] || { echo "mw_write_study: $count of 40 samples gave a figure for $size" >&2; exit 1; }
        echo "$size | $ratio | $least $worst $over"
    )
done
