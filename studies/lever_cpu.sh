#!/usr/bin/env bash
# Usage: studies/lever_cpu.sh NAME CORNER TEMP VDD
# The CPU that each lever of the write bench saves on its own, at one corner
# point. In a copy of the project at REV (default HEAD) in build/study/NAME,
# signoff sim runs the write bench once to extract the slice and write its
# deck; then ngspice reruns, one at a time on the core this script runs on,
# five decks made from it (run the script under taskset to pin it):
#   bench      the write bench as committed (nine writes, seven transients)
#   full       the same on lcsram16x16_cross_full, every WWL driver whole
#   uniform    the six uniform writes alone (four transients)
#   no_nodeset the same without the slice's standby nodesets
#   separate   the write bench of commit 42aa92e with the nodesets, the six
#              uniform writes in six transients
# and prints each deck's user CPU seconds and its write figures.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: studies/lever_cpu.sh NAME CORNER TEMP VDD"
name=${1:?$usage}
corner=${2:?$usage}
temp=${3:?$usage}
vdd=${4:?$usage}
rev=$(git -C "$root" rev-parse --short "${REV:-HEAD}")
work=$root/build/study/$name
rm -rf "$work"
mkdir -p "$work"
git -C "$root" archive "$rev" | tar -x -C "$work"
git -C "$root" show 42aa92e:benches/write.sp >"$work/build.separate.sp"
cd "$work"
mkdir -p build
make all >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }
signoff sim signoff/lcsram.toml write --corner "$corner" --at temp="$temp" --at vdd="$vdd" --samples 0 \
    >build/study.sim.log 2>&1 || true
runs=(build/signoff/lcsram.sim.write/spec/write/*/)
[ ${#runs[@]} -eq 1 ] || { echo "lever_cpu: ${#runs[@]} write runs (build/study/$name/build/study.sim.log)" >&2; exit 1; }
run=${runs[0]}
cp build/signoff/lcsram.sim.write/spice/.spiceinit "$run"
signoff extract signoff/lcsram.toml lcsram16x16_cross_full >build/study.extract.log 2>&1 ||
    { echo "lever_cpu: no full slice (build/study/$name/build/study.extract.log)" >&2; exit 1; }
full=$work/build/extracted/lcsram16x16_cross_full.spice
[ -f "$full" ] || { echo "lever_cpu: no $full" >&2; exit 1; }

# the deck's body after the cells include, which signoff wrote from the bench
head_lines=$(grep -n '^\.include cells\.spice$' "$run/run.sp" | cut -d: -f1)
[ -n "$head_lines" ] || { echo "lever_cpu: no cells include in $run/run.sp" >&2; exit 1; }
head -n "$head_lines" "$run/run.sp" >"$run/head.sp"
standby=$(sed -n '/^\.nodeset/p' "$run/run.sp")
[ -n "$standby" ] || { echo "lever_cpu: no nodesets in $run/run.sp" >&2; exit 1; }

cp "$run/run.sp" "$run/bench.sp"
sed -e 's|^\.include cells\.spice$|.include '"$full"'|' -e 's/^\(Xdut .*\) lcsram16x16_cross$/\1 lcsram16x16_cross_full/' \
    "$run/run.sp" >"$run/full.sp"
cmp -s "$run/run.sp" "$run/full.sp" && { echo "lever_cpu: the full deck is the bench deck" >&2; exit 1; }
sed -e 's/^\.param first_case=0 last_case=8$/.param first_case=0 last_case=5/' "$run/run.sp" >"$run/uniform.sp"
cmp -s "$run/run.sp" "$run/uniform.sp" && { echo "lever_cpu: no case range to narrow" >&2; exit 1; }
grep -v '^\.nodeset' "$run/uniform.sp" >"$run/no_nodeset.sp"
# the old deck with the node names that signoff gives the extracted slice
printf '%s\n' "$standby" >"$run/nodesets.txt"
{
    cat "$run/head.sp"
    sed -e '1d' -e 's/\(xdut\.xbit_r[0-9]*_c[0-9]*\)\.\(n[12]\)/\1_\2/g' "$work/build.separate.sp" |
        awk -v file="$run/nodesets.txt" '/^\.control$/ && !done {while ((getline line < file) > 0) print line; done = 1} {print}'
} >"$run/separate.sp"
grep -q '^\.nodeset' "$run/separate.sp" || { echo "lever_cpu: no nodesets in the separate deck" >&2; exit 1; }

echo "# write bench levers at $corner $temp C $vdd V, commit $rev"
for deck in bench full uniform no_nodeset separate; do
    (cd "$run" && /usr/bin/time -o "$deck.time" -f %U ngspice -b "$deck.sp" >"$deck.log" 2>&1) ||
        { echo "lever_cpu: $deck failed ($run$deck.log)" >&2; exit 1; }
    figures=$(grep -E '^write[0-9a-z_]*_ns = ' "$run/$deck.log" | grep -v from_input | tr '\n' ' ')
    [ -n "$figures" ] || { echo "lever_cpu: $deck printed no write time ($run$deck.log)" >&2; exit 1; }
    echo "$deck | cpu $(cat "$run/$deck.time") s | $figures"
done
