#!/usr/bin/env bash
# Usage: studies/latch_study.sh NAME MN2_W/MW_W/MW_L ...
# Each pair of MN2 width and write device size runs in a copy of REV (default
# HEAD) under build/study/NAME, on the extracted cell and cross slice, and
# studies/latch_summary.py prints one table row a pair.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
name=${1:?usage: studies/latch_study.sh NAME MN2_W/MW_W/MW_L ...}
shift
[ $# -gt 0 ] || { echo "latch_study: no pair given" >&2; exit 2; }
samples=${SAMPLES:-40}
for pair in "$@"; do
    [[ $pair =~ ^[0-9.]+/[0-9.]+/[0-9.]+$ ]] || { echo "latch_study: $pair is not MN2_W/MW_W/MW_L" >&2; exit 2; }
done
rev=$(git -C "$root" rev-parse --short "${REV:-HEAD}")

for pair in "$@"; do
    IFS=/ read -r mn2 mw_w mw_l <<<"$pair"
    work=$root/build/study/$name/${mn2}_${mw_w}_$mw_l
    rm -rf "$work"
    mkdir -p "$work"
    git -C "$root" archive "$rev" | tar -x -C "$work"
    dict=$work/blocks/lcsram16x16.tcl
    sed -i -E "/^ *pull_down_n2 *\{/ s/ w [0-9.]+ / w $mn2 /" "$dict"
    sed -i -E "/^ *write *\{/ s/ w [0-9.]+ l [0-9.]+/ w $mw_w l $mw_l/" "$dict"
    grep -q "pull_down_n2 *{model sg13_lv_nmos w $mn2 " "$dict" || { echo "latch_study: MN2 not set in the dict" >&2; exit 1; }
    grep -q "write *{model sg13_lv_nmos w $mw_w l $mw_l}" "$dict" || { echo "latch_study: MW not set in the dict" >&2; exit 1; }
    (
        cd "$work"
        mkdir -p build tables
        echo "$rev $pair" >tables/source.txt
        make all update-netlist >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }
        grep -h "^make_layout: lcsram_bit " build/study.make.log >tables/pitch.txt

        # a missed row ends signoff sim with exit 1, which is a result here
        signoff sim signoff/lcsram.toml leak --corner tt --samples 0 >build/leak.log 2>&1 || true
        python3 tools/run_table.py leak cell_pw_0_float cell_pw_0_vdd ratio_0 ratio_1 >tables/leak.txt
        signoff sim signoff/lcsram.toml snm --samples 0 >build/snm.log 2>&1 || true
        python3 tools/run_table.py snm read_snm_mv >tables/snm.txt
        signoff sim signoff/lcsram.toml drv --corner fs --at temp=125 --at vdd=1.32 --samples "$samples" >build/drv.log 2>&1 || true
        python3 tools/run_table.py drv retention_v lobe0_270_mv lobe1_270_mv >tables/drv.txt

        for corner in ss sf; do
            signoff sim signoff/lcsram.toml write_cell --corner $corner --at temp=-40 --at vdd=1.08 --samples "$samples" \
                >build/write_cell_$corner.log 2>&1 || true
            python3 tools/run_table.py write_cell write_ns >tables/write_cell_$corner.txt
        done
        for corner in ss sf; do
            signoff sim signoff/lcsram.toml write --corner $corner --at temp=-40 --at vdd=1.08 --samples 0 \
                >build/write_$corner.log 2>&1 || true
            python3 tools/run_table.py write write1_standby_ns write1_after_read_ns write1_after_write_ns \
                write0_standby_ns write0_after_read_ns write0_after_write_ns write1_mixed_standby_ns \
                write1_mixed_after_read_ns write1_mixed_after_write_ns write_ns >tables/write_$corner.txt
        done

        # the row's own case, then the write of "1" after a read, uniform and mixed
        for corner in ss sf; do
            signoff sim signoff/lcsram.toml write_mc --corner $corner --at temp=-40 --at vdd=1.08 --samples "$samples" \
                >build/row_$corner.log 2>&1 || true
            python3 tools/run_table.py write_mc write_ns >tables/row_$corner.txt
        done
        for case in read:1:0 mixed_read:7:1; do
            IFS=: read -r label number mixed <<<"$case"
            sed -i -E "s/^\.param first_case=.*/.param first_case=$number last_case=$number value=1 start=1 mixed=$mixed/" \
                benches/write_mc.sp
            grep -q "^.param first_case=$number " benches/write_mc.sp || { echo "latch_study: case not set in write_mc" >&2; exit 1; }
            signoff sim signoff/lcsram.toml write_mc --corner ss --at temp=-40 --at vdd=1.08 --samples "$samples" \
                >build/$label.log 2>&1 || true
            python3 tools/run_table.py write_mc write_ns >tables/$label.txt
        done
    )
done
python3 "$root/studies/latch_summary.py" "$root/build/study/$name"
