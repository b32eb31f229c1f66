#!/usr/bin/env bash
# Draws and checks the LCSRAM cells at the retention study's sizes, outside signoff.
# usage: size_sweep.sh [SETS]   (a line of SETS: pull_up w l, both pull-downs w l, write w l)
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
klayout=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
python=${PYTHON_EXE:-$(command -v /opt/eda/bin/python3 || command -v python3)}
threads=${THREADS:-2}
out=$root/build/size_sweep

study_sets() {
    for up in 0.30 0.40 0.50 0.60 0.70 0.80; do
        for down in 0.15 0.20 0.30; do
            echo "$up 0.13 $down 0.13 0.50 0.50"
            echo "$up 0.13 $down 0.13 0.50 0.30"
        done
    done
    for down in 0.15 0.20 0.30; do
        echo "0.60 0.18 $down 0.18 0.50 0.50"
        echo "0.60 0.18 $down 0.18 0.50 0.30"
    done
}

# the committed dict with three devices resized
write_block() {
    tclsh <<EOF
set block [source $root/blocks/lcsram16x16.tcl]
foreach {role w l} {pull_up $2 $3 pull_down_n1 $4 $5 pull_down_n2 $4 $5 write $6 $7} {
    dict set block devices \$role w \$w
    dict set block devices \$role l \$l
}
set channel [open $1 w]
puts \$channel [list dict create {*}\$block]
close \$channel
EOF
}

# The kit's deck now and then dies on exit after its report, so a run
# without a verdict is tried once more before it counts as failed. The count
# it prints covers only the maximal rule set, so the verdict is read instead.
kit_drc() {
    local gds=$1 cell=$2 run=$3 rules
    for attempt in 1 2; do
        rm -rf "$run"
        "$python" "$klayout/drc/run_drc.py" --path="$gds" --topcell="$cell" --run_dir="$run" \
            --no_density --density_thr="$threads" >"$run.log" 2>&1
        if grep -q "KLayout DRC Check Passed" "$run.log"; then
            echo pass
            return
        fi
        rules=$(sed -n "s/.*Violated rules are : {\(.*\)}.*/\1/p" "$run.log" | tr -d "' ")
        if [ -n "$rules" ]; then
            echo "FAIL:$rules"
            return
        fi
    done
    echo crashed
}

kit_lvs() {
    local dir=$1 cell=$2
    tclsh "$root/netlist/netlister.tcl" -cdl "$dir/block.tcl" "$cell" "$dir/$cell.cdl" || { echo "no-cdl"; return; }
    rm -rf "$dir/lvs_$cell"
    "$python" "$klayout/lvs/run_lvs.py" --layout="$dir/gds/$cell.gds" --netlist="$dir/$cell.cdl" \
        --run_dir="$dir/lvs_$cell" --topcell="$cell" --run_mode=deep >"$dir/lvs_$cell.log" 2>&1
    if grep -q "Comparison mode: PASS" "$dir/lvs_$cell.log"; then echo pass; else echo FAIL; fi
}

sweep() {
    local tag=$1_$2_$3_$4_$5_$6 dir cell line count pitch leaf strip failed=0
    dir=$out/$tag
    rm -rf "$dir"
    mkdir -p "$dir"
    write_block "$dir/block.tcl" "$@"

    # Magic, cell by cell in build order
    local magic=""
    for cell in lcsram_bit lcsram_bit_wire lcsram_tap lcsram_array16x16; do
        (cd "$root" && BLOCK=$dir/block.tcl CELL=$cell OUT=$dir \
            magic -dnull -noconsole -rcfile "$rc" tools/make_layout.tcl </dev/null >"$dir/$cell.layout.log" 2>&1)
        line=$(grep "^make_layout: $cell " "$dir/$cell.layout.log")
        count=${line##*magic drc }
        magic="$magic ${count:-error}"
        case $cell in
            lcsram_bit) leaf=$(echo "$line" | awk '{print $5, $6}') ;;
            lcsram_tap) strip=$(echo "$line" | awk '{print $5}') ;;
        esac
    done

    # mirrored 2x2, leaves alone and beside wire-only leaves
    local mirror=""
    for cells in "lcsram_bit lcsram_bit lcsram_bit lcsram_bit" "lcsram_bit lcsram_bit_wire lcsram_bit_wire lcsram_bit"; do
        count=$(MAG=$dir/mag CELLS=$cells magic -dnull -noconsole -rcfile "$rc" "$root/tests/cases/mixed_2x2.tcl" \
            </dev/null 2>&1 | sed -n 's/^mixed_2x2: .* drc \([0-9]*\)$/\1/p')
        mirror="$mirror ${count:-error}"
    done

    # own checks, the ring at this leaf's tap pitch
    for cell in lcsram_bit lcsram_bit_wire lcsram_tap lcsram_array16x16; do
        for script in latchup_check wide_metal_check; do
            "$python" "$root/checks/$script.py" "$dir/gds/$cell.gds" "$cell" >>"$dir/checks.log" 2>&1 || failed=$((failed + 1))
        done
    done
    pitch=$(awk -v w="${leaf%% *}" -v t="$strip" 'BEGIN {printf "%.3f", 8 * w + t}')
    "$python" "$root/checks/ring_check.py" "$dir/gds/lcsram_array16x16.gds" lcsram_array16x16 \
        --tap-pitch "$pitch" >>"$dir/checks.log" 2>&1 || failed=$((failed + 1))

    local drc_bit drc_array lvs_bit lvs_array
    drc_bit=$(kit_drc "$dir/gds/lcsram_bit.gds" lcsram_bit "$dir/drc_lcsram_bit")
    drc_array=$(kit_drc "$dir/gds/lcsram_array16x16.gds" lcsram_array16x16 "$dir/drc_lcsram_array16x16")
    lvs_bit=$(kit_lvs "$dir" lcsram_bit)
    lvs_array=$(kit_lvs "$dir" lcsram_array16x16)

    printf '%-32s %-12s magic%s  2x2%s  checks failed %d  kit drc %s %s  kit lvs %s %s\n' \
        "$tag" "${leaf/ / x }" "$magic" "$mirror" "$failed" "$drc_bit" "$drc_array" "$lvs_bit" "$lvs_array"
}

echo "size set (up w l, down w l, write w l), pitch W x H um, magic drc of bit wire tap array," \
    "2x2 drc plain and mixed, own checks, kit drc and lvs of bit and array"
if [ $# -gt 0 ]; then
    sets=$(grep -v '^#' "$1")
else
    sets=$(study_sets)
fi
while read -r set; do
    [ -n "$set" ] && sweep $set
done <<<"$sets"
