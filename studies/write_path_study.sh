#!/usr/bin/env bash
# Usage: studies/write_path_study.sh NAME OUTPUT_W/FINGERS/STAGES/RWL_N ...
# For each WWL output PMOS (total width and fingers), write_delay stage count
# and RWL output NMOS width, a copy of the project at REV (default HEAD) in
# build/study/NAME/OUTPUT_FINGERS_STAGES_RWLN runs the write bench on the schematic
# cross slice at sf and ss -40 C 1.08 V and at ff -40 C 1.32 V, and the WWL
# driver's standby power at tt, and prints one line.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
name=${1:?usage: studies/write_path_study.sh NAME OUTPUT_W/FINGERS/STAGES/RWL_N ...}
shift
[ $# -gt 0 ] || { echo "write_path_study: no variant given" >&2; exit 2; }
for variant in "$@"; do
    [[ $variant =~ ^[0-9.]+/[0-9]+/[0-9]+/[0-9.]+$ ]] || { echo "write_path_study: $variant is not OUTPUT_W/FINGERS/STAGES/RWL_N" >&2; exit 2; }
done

# the value of a row in what signoff sim printed to LOG
row() {
    sed -n "s/^row $1, [^:]*: \([^ ]*\) .*/\1/p" "$2" | head -1
}

echo "# WWL output W, fingers, delay stages, RWL output NMOS W | write_ns, wwl_to_rwl_ns at sf -40 C | the same at ss -40 C | write_ns, wwl_to_rwl_ns, wwl_far_v at ff -40 C 1.32 V | wwl_driver_pw at tt"
for variant in "$@"; do
    IFS=/ read -r output fingers stages pull_down <<<"$variant"
    work=$root/build/study/$name/${output}_${fingers}_${stages}_$pull_down
    rm -rf "$work"
    mkdir -p "$work"
    git -C "$root" archive "${REV:-HEAD}" | tar -x -C "$work"
    dict=$work/blocks/lcsram16x16.tcl
    sed -i -E "/^ *wwl_out_p *\{/ s/ w [0-9.]+ l ([0-9.]+) fingers [0-9]+/ w $output l \1 fingers $fingers/" "$dict"
    sed -i -E "s/write_delay \{stages [0-9]+\}/write_delay {stages $stages}/" "$dict"
    sed -i -E "/^ *rwl_out_n *\{/ s/ w [0-9.]+ / w $pull_down /" "$dict"
    grep -q "rwl_out_n *{model sg13_lv_nmos w $pull_down " "$dict" || { echo "write_path_study: RWL output NMOS not set in the dict" >&2; exit 1; }
    grep -q "wwl_out_p *{model sg13_lv_pmos w $output l [0-9.]* fingers $fingers}" "$dict" || { echo "write_path_study: output stage not set in the dict" >&2; exit 1; }
    grep -q "write_delay {stages $stages}" "$dict" || { echo "write_path_study: stage count not set in the dict" >&2; exit 1; }
    (
        cd "$work"
        mkdir -p build
        for cell in wwl_driver rwl_driver write_delay lcsram16x16_cross; do
            tclsh netlist/netlister.tcl blocks/lcsram16x16.tcl $cell netlist/$cell.spice
        done

        # a missed row ends signoff sim with exit 1, which is a result here
        values=()
        for point in "sf -40 1.08" "ss -40 1.08" "ff -40 1.32"; do
            read -r corner temp vdd <<<"$point"
            signoff sim signoff/lcsram.toml write --schematic --corner $corner --at temp=$temp --at vdd=$vdd \
                --samples 0 >build/write_$corner.log 2>&1 || true
            values+=("$(row write_time build/write_$corner.log)" "$(row wwl_to_rwl build/write_$corner.log)")
        done
        values+=("$(row wwl_level build/write_ff.log)")
        signoff sim signoff/lcsram.toml wwl_leak --schematic --corner tt --samples 0 >build/leak.log 2>&1 || true
        values+=("$(row wwl_standby build/leak.log)")
        for value in "${values[@]}"; do
            [ -n "$value" ] || { echo "write_path_study: a figure is missing for $variant (logs in $work/build)" >&2; exit 1; }
        done
        echo "$variant | ${values[0]} ${values[1]} | ${values[2]} ${values[3]} | ${values[4]} ${values[5]} ${values[6]} | ${values[7]}"
    )
done
