#!/usr/bin/env bash
# Usage: studies/block_slice.sh [BENCH ...]   (default: write wake)
# Each bench of the slice at ss -40 C 1.08 V, on a copy of the project at REV
# (default HEAD) in build/study/block_slice, and the same run's deck on the
# extracted whole block (tools/on_block.tcl); prints every figure of both.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
rev=$(git -C "$root" rev-parse --short "${REV:-HEAD}")
benches=${*:-write wake}
work=$root/build/study/block_slice
rm -rf "$work"
mkdir -p "$work"
git -C "$root" archive "$rev" | tar -x -C "$work"
cd "$work"
mkdir -p build
make all >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }
signoff extract signoff/lcsram.toml lcsram16x16 >build/study.extract.log 2>&1 || { cat build/study.extract.log; exit 1; }
echo "# slice against block at ss -40 C 1.08 V, commit $rev"

for bench in $benches; do
    # a missed row ends signoff sim with exit 1, which is a result here
    signoff sim signoff/lcsram.toml "$bench" --corner ss --at temp=-40 --at vdd=1.08 --samples 0 \
        >build/study.$bench.log 2>&1 || true
    folder=$(ls -d build/signoff/lcsram.sim.$bench/spec/$bench/*/ 2>/dev/null)
    [ "$(echo "$folder" | wc -w)" = 1 ] || { echo "block_slice: $bench gave no one run folder" >&2; exit 1; }
    cp "build/signoff/lcsram.sim.$bench/spice/.spiceinit" "$folder"
    /usr/bin/time -o "$folder/block.time" -f %U tclsh tools/on_block.tcl "$folder" build/extracted/lcsram16x16.spice \
        >"$folder/block.log" 2>&1 || { echo "block_slice: $bench failed on the block ($folder/block.log)" >&2; exit 1; }
    post=$(sed -n "/^name = \"$bench\"$/,/^\$/s/^post = \"\(.*\)\"$/\1/p" signoff/lcsram.toml)
    for side in slice block; do
        log=$folder/run.log
        [ $side = block ] && log=$folder/block.log
        { grep -a -E '^\w+ = \S+$' "$log" || true; [ -z "$post" ] || $post "$log" 2>&1; } | sed "s/^/$bench | $side | /"
    done
    echo "$bench | block | cpu $(tail -n 1 "$folder/block.time") s"
done
