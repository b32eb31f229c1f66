#!/usr/bin/env bash
# Runs tools/write_sweep.sp over pull-down sizes and delays and prints one line each.
# Sample 0 of each set is a mismatch draw too; the nominal column comes from a mos_ss run.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cd "$work"
printf '%-6s %-6s %-6s %-8s %s\n' wn ln delay nominal failing_of_40
for size in "0.15u 0.13u" "0.30u 0.13u" "0.15u 0.30u" "0.15u 0.50u" "0.30u 0.50u"; do
    set -- $size
    for delay in 0.6n 1.0n; do
        sed -e "s/wpd=0.15u lpd=0.13u/wpd=$1 lpd=$2/" -e "s/delay=0.6n/delay=$delay/" "$root/tools/write_sweep.sp" > mc.sp
        sed -e 's/mos_ss_mismatch/mos_ss/' -e 's/sample lt 41/sample lt 1/' mc.sp > nominal.sp
        nominal=$(PDK=ihp-sg13g2 ngspice -b nominal.sp 2>&1 | awk '/^sample/ {print $4}')
        failing=$(PDK=ihp-sg13g2 ngspice -b mc.sp 2>&1 | awk '/^sample/ && $2 > 0 && $4 == 0 {n++} END {print n + 0}')
        printf '%-6s %-6s %-6s %-8s %s\n' "$1" "$2" "$delay" "$nominal" "$failing"
    done
done
rm -rf "$work"
