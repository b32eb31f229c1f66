* wbl_hold: an unselected "1" while its WBL is held at 0 by a long write to another row
* Holds WBL low for the length that a 1 MHz sequencer clock would give, then reads the cell.

.param tr=50p hold=1u

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}
Vwwl WWL 0 0
Vwbl WBL 0 PWL(0 {vcc} 10n {vcc} {10n+tr} 0 {10n+hold} 0 {10n+hold+tr} {vcc})
Vrwl RWL 0 PWL(0 {vcc} {hold+100n} {vcc} {hold+100n+tr} {vdd})
.ic v(xbit.n1)={vcc} v(xbit.n2)=0

.control
tran 0.5n 1.12u uic
meas tran n1_end find v(xbit.n1) at=1.115u
meas tran n2_end find v(xbit.n2) at=1.115u
let lost = n1_end lt n2_end
echo "lost = $&lost"
.endc
.end
