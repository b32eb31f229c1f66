#!/usr/bin/env bash
# Usage: studies/variant_study.sh VSS|WWL
# Runs the write, retention and standby-power benches on the extracted cell
# with MN1's source on VSS or WWL, in a copy of the project at REV (default
# HEAD) in build/study/variant_SOURCE, and keeps a table of each call.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source=${1:-}
case $source in VSS|WWL) ;; *) echo "variant_study: give VSS or WWL" >&2; exit 2 ;; esac
samples=${SAMPLES:-40}
work=$root/build/study/variant_$source
rm -rf "$work"
mkdir -p "$work"
git -C "$root" archive "${REV:-HEAD}" | tar -x -C "$work"
sed -i -E "s/^( *mn1_source) [A-Z]+/\1 $source/" "$work/blocks/lcsram16x16.tcl"
grep -q "mn1_source $source" "$work/blocks/lcsram16x16.tcl" || { echo "variant_study: no mn1_source key in the dict" >&2; exit 1; }
cd "$work"
mkdir -p build tables
make all update-netlist >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }

writes="write1_standby_ns write1_after_read_ns write1_after_write_ns write0_standby_ns write0_after_read_ns write0_after_write_ns write_ns standby_n2_mv"
highs="write0_standby_n1_high_v write0_after_read_n1_high_v write0_after_write_n1_high_v trip_n1_v write0_margin_mv"

# a missed row ends signoff sim with exit 1, which is a result here
sim() {
    local table=$1
    shift
    signoff sim signoff/lcsram.toml "$@" >"build/$table.log" 2>&1 || true
}

sim write_corners write_cell --samples 0
python3 tools/run_table.py write_cell $writes $highs >tables/write_corners.txt
for corner in ss sf; do
    sim write_$corner write_cell --corner $corner --at temp=-40 --at vdd=1.08 --samples "$samples"
    python3 tools/run_table.py write_cell $writes >tables/write_$corner.txt
done
sim contention_ff write_cell --corner ff --at temp=-40 --samples 0
python3 tools/run_table.py write_cell $highs >tables/contention_ff.txt
sim contention_fs write_cell --corner fs --at temp=125 --samples 0
python3 tools/run_table.py write_cell $highs >tables/contention_fs.txt
sim drv drv --corner fs --at temp=125 --samples "$samples"
python3 tools/run_table.py drv retention_v lobe0_270_mv lobe1_270_mv >tables/drv.txt
sim leak leak --samples 0
python3 tools/run_table.py leak cell_pw_0_pre cell_pw_1_pre >tables/leak.txt
echo "variant_study: tables in $work/tables"
