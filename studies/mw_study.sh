#!/usr/bin/env bash
# Usage: studies/mw_study.sh NAME W/L ...
# For each write device size, a copy of the project at REV (default HEAD) in
# build/study/NAME/W_L runs the retention, write, WBL-hold and leak benches on the
# extracted cell with 40 mismatch samples where the rows use them, and
# studies/mw_summary.py prints one line a size. PULL_UP=W also sets the
# pull-up width.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
name=${1:?usage: studies/mw_study.sh NAME W/L ...}
shift
[ $# -gt 0 ] || { echo "mw_study: no size given" >&2; exit 2; }
samples=${SAMPLES:-40}
for size in "$@"; do
    [[ $size =~ ^[0-9.]+/[0-9.]+$ ]] || { echo "mw_study: $size is not W/L" >&2; exit 2; }
done

for size in "$@"; do
    w=${size%/*}
    l=${size#*/}
    work=$root/build/study/$name/${w}_$l
    rm -rf "$work"
    mkdir -p "$work"
    git -C "$root" archive "${REV:-HEAD}" | tar -x -C "$work"
    sed -i -E "/^ *write *\{/ s/ w [0-9.]+ l [0-9.]+/ w $w l $l/" "$work/blocks/lcsram16x16.tcl"
    grep -q "write *{model sg13_lv_nmos w $w l $l}" "$work/blocks/lcsram16x16.tcl" || { echo "mw_study: size not set in the dict" >&2; exit 1; }
    if [ -n "${PULL_UP:-}" ]; then
        sed -i -E "/^ *pull_up *\{/ s/ w [0-9.]+/ w $PULL_UP/" "$work/blocks/lcsram16x16.tcl"
        grep -q "pull_up *{model sg13_lv_pmos w $PULL_UP " "$work/blocks/lcsram16x16.tcl" || { echo "mw_study: pull-up not set in the dict" >&2; exit 1; }
    fi
    (
        cd "$work"
        mkdir -p build tables
        make all update-netlist >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }

        # a missed row ends signoff sim with exit 1, which is a result here
        signoff sim signoff/lcsram.toml drv --corner fs --at temp=125 --samples "$samples" >build/drv.log 2>&1 || true
        python3 tools/run_table.py drv retention_v lobe0_270_mv lobe1_270_mv >tables/drv.txt
        for corner in ss sf; do
            signoff sim signoff/lcsram.toml write_cell --corner $corner --at temp=-40 --at vdd=1.08 \
                --samples "$samples" >build/write_$corner.log 2>&1 || true
            python3 tools/run_table.py write_cell write1_standby_ns write1_after_read_ns write1_after_write_ns \
                write0_standby_ns write0_after_read_ns write0_after_write_ns write_ns write0_margin_mv >tables/write_$corner.txt
        done
        signoff sim signoff/lcsram.toml wbl_hold --corner fs --samples 0 >build/wbl_hold.log 2>&1 || true
        python3 tools/run_table.py wbl_hold lost survive_us kept_dc n1_dc_v >tables/wbl_hold.txt
        signoff sim signoff/lcsram.toml leak --corner tt --samples 0 >build/leak.log 2>&1 || true
        python3 tools/run_table.py leak cell_pw_0_float cell_pw_1_float ratio_0 ratio_1 standby_ratio >tables/leak.txt
    )
done
python3 "$root/studies/mw_summary.py" "$root/build/study/$name"
