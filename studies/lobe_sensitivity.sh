#!/usr/bin/env bash
# Usage: studies/lobe_sensitivity.sh "MP1 MN1 MP2 MN2 MW" ...
# Each argument gives W/L of the five latch and write devices (for example
# "0.60/0.13 0.15/0.13 0.60/0.13 0.15/0.13 0.50/0.50"). Prints the hold lobes
# of benches/drv.sp at a 0.27 V cell supply, fs 1.32 V 125 C, on a schematic
# cell with those sizes and no mismatch. MR stays at 0.60/0.13.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cd "$work"

for sizes in "$@"; do
    read -r mp1 mn1 mp2 mn2 mw <<<"$sizes"
    device() { echo "w=${1%/*}u l=${1#*/}u ng=1"; }
    {
        head -1 "$root/benches/drv.sp"
        echo ".lib cornerMOSlv.lib mos_fs"
        echo ".temp 125"
        echo ".param vdd=1.32 vcc=0.3"
        echo ".subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS"
        echo "XMP1 N1 N2 RWL VDD sg13_lv_pmos $(device "$mp1")"
        echo "XMN1 N1 N2 VSS VSS sg13_lv_nmos $(device "$mn1")"
        echo "XMP2 N2 N1 RWL VDD sg13_lv_pmos $(device "$mp2")"
        echo "XMN2 N2 N1 VSS VSS sg13_lv_nmos $(device "$mn2")"
        echo "XMW WBL WWL N1 VSS sg13_lv_nmos $(device "$mw")"
        echo "XMR RBL N1 VCC VSS sg13_lv_nmos w=0.60u l=0.13u ng=1"
        echo ".ends lcsram_bit"
        # one step of the scan, at 0.27 V
        tail -n +2 "$root/benches/drv.sp" | sed -e 's/^let top = 0.45$/let top = 0.27/' -e 's/^let steps = 71$/let steps = 1/'
    } > lobes.sp
    PDK=ihp-sg13g2 ngspice -b lobes.sp >lobes.log 2>&1 || { cat lobes.log; exit 1; }
    lobes=$(awk '/^lobe[01]_270_mv =/ {printf "%s %.1f  ", $1, $3}' lobes.log)
    [ -n "$lobes" ] || { echo "lobe_sensitivity: no lobes for $sizes" >&2; cat lobes.log >&2; exit 1; }
    echo "$sizes: $lobes"
done
