#!/usr/bin/env bash
# Usage: studies/wake_study.sh NAME READ_W/OUTPUT_W/FINGERS ...
# For each read device width and RWL output PMOS (total width and fingers), a
# copy of the project at REV (default HEAD) in build/study/NAME/READ_OUTPUT_FINGERS
# runs the wake bench on the extracted cross slice at ss -40 C 1.08 V and at
# tt, and the leak bench on the extracted cell at tt, and prints one line.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
name=${1:?usage: studies/wake_study.sh NAME READ_W/OUTPUT_W/FINGERS ...}
shift
[ $# -gt 0 ] || { echo "wake_study: no size given" >&2; exit 2; }
for size in "$@"; do
    [[ $size =~ ^[0-9.]+/[0-9.]+/[0-9]+$ ]] || { echo "wake_study: $size is not READ_W/OUTPUT_W/FINGERS" >&2; exit 2; }
done

echo "# read W, RWL output W and fingers | wake_to_read_ns at ss -40 C, at tt | row_energy_fj at tt | cell_pw_0_pre, cell_pw_1_pre, standby_ratio at tt | cell pitch"
for size in "$@"; do
    IFS=/ read -r read output fingers <<<"$size"
    work=$root/build/study/$name/${read}_${output}_$fingers
    rm -rf "$work"
    mkdir -p "$work"
    git -C "$root" archive "${REV:-HEAD}" | tar -x -C "$work"
    dict=$work/blocks/lcsram16x16.tcl
    sed -i -E "/^ *read *\{/ s/ w [0-9.]+/ w $read/" "$dict"
    sed -i -E "/^ *rwl_out_p *\{/ s/ w [0-9.]+ l ([0-9.]+) fingers [0-9]+/ w $output l \1 fingers $fingers/" "$dict"
    grep -q "read *{model sg13_lv_nmos w $read " "$dict" || { echo "wake_study: read width not set in the dict" >&2; exit 1; }
    grep -q "rwl_out_p *{model sg13_lv_pmos w $output l [0-9.]* fingers $fingers}" "$dict" || { echo "wake_study: output stage not set in the dict" >&2; exit 1; }
    (
        cd "$work"
        mkdir -p build
        make all update-netlist >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }

        # a missed row ends signoff sim with exit 1, which is a result here
        signoff sim signoff/lcsram.toml wake --corner ss --at temp=-40 --at vdd=1.08 --samples 0 >build/wake_ss.log 2>&1 || true
        slow=$(sed -n 's/^wake ss[^:]*:.* wake_to_read_ns=\([^,]*\).*/\1/p' build/wake_ss.log)
        signoff sim signoff/lcsram.toml wake --corner tt --samples 0 >build/wake_tt.log 2>&1 || true
        typical=$(sed -n 's/^wake tt:.* wake_to_read_ns=\([^,]*\).*/\1/p' build/wake_tt.log)
        energy=$(sed -n 's/^wake tt:.* row_energy_fj=\([^,]*\).*/\1/p' build/wake_tt.log)
        signoff sim signoff/lcsram.toml leak --corner tt --samples 0 >build/leak.log 2>&1 || true
        leak=$(sed -n 's/^leak tt: \(.*\)/\1/p' build/leak.log)
        zero=$(sed -n 's/.*cell_pw_0_pre=\([^,]*\).*/\1/p' <<<"$leak")
        one=$(sed -n 's/.*cell_pw_1_pre=\([^,]*\).*/\1/p' <<<"$leak")
        ratio=$(sed -n 's/.*standby_ratio=\([^,]*\).*/\1/p' <<<"$leak")
        pitch=$(sed -n 's/^make_layout: lcsram_bit 0.000 0.000 \(\S*\) \(\S*\) um.*/\1 x \2/p' build/lcsram_bit.layout.log)
        for value in "$slow" "$typical" "$energy" "$zero" "$one" "$ratio" "$pitch"; do
            [ -n "$value" ] || { echo "wake_study: a figure is missing for $size (logs in $work/build)" >&2; exit 1; }
        done
        echo "$size | $slow $typical | $energy | $zero $one $ratio | $pitch"
    )
done
