#!/usr/bin/env bash
# Runs the review benches on the extracted lcsram_bit outside signoff, over the
# WWL-to-RWL delay (ss, 1.08 V, -40 C) and the WBL hold time (fs, 1.32 V, 125 C).
# Needs a signoff run first, for build/signoff/lcsram/netlists/lcsram_bit.spice.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$root/build/signoff/lcsram/netlists/lcsram_bit.spice
[ -f "$netlist" ] || { echo "review_sweeps: $netlist is missing, run signoff first" >&2; exit 1; }
work=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cd "$work"

header() {
    printf '.lib cornerMOSlv.lib %s\n.include %s\n.param vdd=%s vcc=0.3\n.temp %s\n' "$1" "$netlist" "$2" "$3"
}

echo "write of 1, ss 1.08 V -40 C"
for delay in 0.6n 1.0n 1.5n 2.0n 3.0n; do
    { head -1 "$root/benches/write_cell.sp"; header mos_ss 1.08 -40
      tail -n +2 "$root/benches/write_cell.sp" | sed "s/delay=0.6n/delay=$delay/"; } > write.sp
    PDK=ihp-sg13g2 ngspice -b write.sp 2>&1 | awk -v d=$delay '/_ns =/ {printf "  delay %s %s %s %s\n", d, $1, $2, $3}'
done

echo "unselected 1 with WBL at 0, fs 1.32 V 125 C"
for hold in 20n 100n 1u; do
    { head -1 "$root/benches/wbl_hold.sp"; header mos_fs 1.32 125
      tail -n +2 "$root/benches/wbl_hold.sp" | sed "s/hold=1u/hold=$hold/"; } > hold.sp
    PDK=ihp-sg13g2 ngspice -b hold.sp 2>&1 | awk -v h=$hold '/^lost =/ {printf "  hold %s lost = %s\n", h, $3}'
done
rm -rf "$work"
