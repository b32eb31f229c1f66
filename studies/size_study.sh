#!/usr/bin/env bash
# Usage: studies/size_study.sh NAME [--schematic] ROLE.w=VALUE ROLE.l=VALUE ...
# Runs the snm and drv benches of signoff/lcsram.toml on a copy of the project
# with the cell sizes changed, at every corner and with the rows' mismatch
# samples. The copy is build/study/NAME, made from REV (default HEAD), and the
# figures go to build/study/NAME/results.txt.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
name=$1
shift
mode=extracted
flags=()
if [ "${1:-}" = "--schematic" ]; then
    mode=schematic
    flags=(--schematic)
    shift
fi
work=$root/build/study/$name
rm -rf "$work"
mkdir -p "$work"
git -C "$root" archive "${REV:-HEAD}" | tar -x -C "$work"

# sizes into the block dict
for size in "$@"; do
    role=${size%%.*}
    rest=${size#*.}
    key=${rest%%=*}
    value=${rest#*=}
    case $key in w|l) ;; *) echo "size_study: $size is not ROLE.w=VALUE or ROLE.l=VALUE" >&2; exit 2 ;; esac
    grep -q "^ *$role *{" "$work/blocks/lcsram16x16.tcl" || { echo "size_study: no device $role in the dict" >&2; exit 2; }
    sed -i -E "/^ *$role *\{/ s/( $key )[0-9.]+/\1$value/" "$work/blocks/lcsram16x16.tcl"
done

cd "$work"
mkdir -p build
make all update-netlist >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }
{
    echo "# $name, $mode, sizes: $*, from $(git -C "$root" rev-parse --short "${REV:-HEAD}")"
    grep -E "^ *(pull_up|pull_down_n1|pull_down_n2|write|read) " blocks/lcsram16x16.tcl
    for bench in drv snm; do
        # a missed row ends signoff sim with exit 1, which is a result here
        signoff sim signoff/lcsram.toml $bench "${flags[@]}" 2>&1 | grep -E "^($bench |row )" || true
    done
} | tee results.txt
