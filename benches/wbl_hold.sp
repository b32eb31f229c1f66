* wbl_hold: an unselected "1" while its WBL is held at 0 by a long write to another row
* Holds WBL low for the length that a 1 MHz sequencer clock would give and reads the cell,
* then holds it low for up to 50 us and reports how long the stored 1 lasted.

.param tr=50p hold=1u start=10n idle={vcc}
.param back={start+hold+tr} read={start+hold+100n}

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}
Vwwl WWL 0 0
Vwbl WBL 0 PWL(0 {idle} {start} {vcc} {start+tr} 0 {start+hold} 0 {back} {vcc})
Vrwl RWL 0 PWL(0 {vcc} {read} {vcc} {read+tr} {vdd})

* carry the times into the control section
Vread AT_READ 0 {read}
.ic v(xbit.n1)={vcc} v(xbit.n2)=0
.nodeset v(xbit.n1)={vcc} v(xbit.n2)=0

.control
let check = 0
let stop = 0
let window = 0

* held for one write, then read at full supply
op
let check = v(at_read) + 15n
let stop = check + 5n
tran 0.5n $&stop 0 2n
meas tran n1_end find v(xbit.n1) at=$&check
meas tran n2_end find v(xbit.n2) at=$&check
let lost = n1_end lt n2_end
echo "lost = $&lost"

* held until N1 falls under N2, or for the whole window; the probe is forced
* over 0 before WBL falls and under 0 at the window end, so the crossing
* always exists
alterparam hold=50u
reset
op
let window = v(at_read) - 100n
let stop = window + 1n
tran 5n $&stop 0 20n
let probe = (time lt 10n) + (v(xbit.n1) - v(xbit.n2)) * (time ge 10n) * (time lt window) - (time ge window)
meas tran flip when probe=0 fall=1
let flip = (flip gt 10n) * flip + (flip le 10n) * 10n
let flip = (flip lt window) * flip + (flip ge window) * window
let survive_us = 1e6 * (flip - 10n)
echo "survive_us = $&survive_us"

* a stored 1 that is still a 1 in the operating point with WBL at 0 lasts
* for as long as WBL is held
alterparam idle=0
reset
op
let kept_dc = v(xbit.n1) gt v(xbit.n2)
let n1_dc = v(xbit.n1)
echo "n1_dc_v = $&n1_dc"
echo "kept_dc = $&kept_dc"
.endc
.end
