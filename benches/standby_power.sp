* standby_power: the standby power of each periphery cell and of the cells of three column patterns

.param settle=1u largest=200n

Vvss VSS 0 0

* One of each periphery cell in standby with its own supplies and no load,
* for its standby power by supply
Xrwl_own VSS VSS VSS RWL_OWN VCC_RWL VDD_RWL VSS rwl_driver
Xwwl_own VSS WWL_OWN VDD_WWL VSS wwl_driver
Xdelay_own VSS WR_OWN VDD_DELAY VSS write_delay
Xwbl_own VSS VSS WBL_OWN VCC_WBL VDD_WBL VSS wbl_driver
Xpre_own RBL_OWN VSS VDD_PRE VSS rbl_precharge
Xsense_own SENSE_IN DOUT_OWN VDD_SENSE VSS sense_inverter
Vvdd_rwl VDD_RWL 0 {vdd}
Vvcc_rwl VCC_RWL 0 {vcc}
Vvdd_wwl VDD_WWL 0 {vdd}
Vvdd_delay VDD_DELAY 0 {vdd}
Vvdd_wbl VDD_WBL 0 {vdd}
Vvcc_wbl VCC_WBL 0 {vcc}
Vvdd_pre VDD_PRE 0 {vdd}
Vvdd_sense VDD_SENSE 0 {vdd}
* the precharged RBL at the sense input
Vsense_in SENSE_IN 0 {vdd}

* Three columns of 16 cells in standby, all 0 (A), all 1 (B) and alternating
* (C), each on its own drivers. The word and bit lines reach the cells
* through 0 V sources, so the power into the cells' own pins is known. The
* patterns are set by .ic, because the gmin stepping that the slice's
* operating point can fall back on drops every nodeset.
Xcola_r0 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r1 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r2 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r3 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r4 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r5 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r6 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r7 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r8 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r9 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r10 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r11 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r12 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r13 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r14 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcola_r15 WBLA WWLA RBLA RWLA VCCA VDDA VSS lcsram_bit
Xcolb_r0 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r1 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r2 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r3 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r4 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r5 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r6 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r7 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r8 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r9 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r10 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r11 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r12 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r13 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r14 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolb_r15 WBLB WWLB RBLB RWLB VCCB VDDB VSS lcsram_bit
Xcolc_r0 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r1 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r2 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r3 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r4 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r5 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r6 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r7 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r8 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r9 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r10 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r11 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r12 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r13 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r14 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
Xcolc_r15 WBLC WWLC RBLC RWLC VCCC VDDC VSS lcsram_bit
.ic v(xcola_r0.n1)=0 v(xcola_r0.n2)={vcc} v(xcola_r1.n1)=0 v(xcola_r1.n2)={vcc}
+ v(xcola_r2.n1)=0 v(xcola_r2.n2)={vcc} v(xcola_r3.n1)=0 v(xcola_r3.n2)={vcc} v(xcola_r4.n1)=0
+ v(xcola_r4.n2)={vcc} v(xcola_r5.n1)=0 v(xcola_r5.n2)={vcc} v(xcola_r6.n1)=0 v(xcola_r6.n2)={vcc}
+ v(xcola_r7.n1)=0 v(xcola_r7.n2)={vcc} v(xcola_r8.n1)=0 v(xcola_r8.n2)={vcc} v(xcola_r9.n1)=0
+ v(xcola_r9.n2)={vcc} v(xcola_r10.n1)=0 v(xcola_r10.n2)={vcc} v(xcola_r11.n1)=0
+ v(xcola_r11.n2)={vcc} v(xcola_r12.n1)=0 v(xcola_r12.n2)={vcc} v(xcola_r13.n1)=0
+ v(xcola_r13.n2)={vcc} v(xcola_r14.n1)=0 v(xcola_r14.n2)={vcc} v(xcola_r15.n1)=0
+ v(xcola_r15.n2)={vcc}
.ic v(xcolb_r0.n1)={vcc} v(xcolb_r0.n2)=0 v(xcolb_r1.n1)={vcc} v(xcolb_r1.n2)=0
+ v(xcolb_r2.n1)={vcc} v(xcolb_r2.n2)=0 v(xcolb_r3.n1)={vcc} v(xcolb_r3.n2)=0 v(xcolb_r4.n1)={vcc}
+ v(xcolb_r4.n2)=0 v(xcolb_r5.n1)={vcc} v(xcolb_r5.n2)=0 v(xcolb_r6.n1)={vcc} v(xcolb_r6.n2)=0
+ v(xcolb_r7.n1)={vcc} v(xcolb_r7.n2)=0 v(xcolb_r8.n1)={vcc} v(xcolb_r8.n2)=0 v(xcolb_r9.n1)={vcc}
+ v(xcolb_r9.n2)=0 v(xcolb_r10.n1)={vcc} v(xcolb_r10.n2)=0 v(xcolb_r11.n1)={vcc} v(xcolb_r11.n2)=0
+ v(xcolb_r12.n1)={vcc} v(xcolb_r12.n2)=0 v(xcolb_r13.n1)={vcc} v(xcolb_r13.n2)=0
+ v(xcolb_r14.n1)={vcc} v(xcolb_r14.n2)=0 v(xcolb_r15.n1)={vcc} v(xcolb_r15.n2)=0
.ic v(xcolc_r0.n1)=0 v(xcolc_r0.n2)={vcc} v(xcolc_r1.n1)={vcc} v(xcolc_r1.n2)=0
+ v(xcolc_r2.n1)=0 v(xcolc_r2.n2)={vcc} v(xcolc_r3.n1)={vcc} v(xcolc_r3.n2)=0 v(xcolc_r4.n1)=0
+ v(xcolc_r4.n2)={vcc} v(xcolc_r5.n1)={vcc} v(xcolc_r5.n2)=0 v(xcolc_r6.n1)=0 v(xcolc_r6.n2)={vcc}
+ v(xcolc_r7.n1)={vcc} v(xcolc_r7.n2)=0 v(xcolc_r8.n1)=0 v(xcolc_r8.n2)={vcc} v(xcolc_r9.n1)={vcc}
+ v(xcolc_r9.n2)=0 v(xcolc_r10.n1)=0 v(xcolc_r10.n2)={vcc} v(xcolc_r11.n1)={vcc} v(xcolc_r11.n2)=0
+ v(xcolc_r12.n1)=0 v(xcolc_r12.n2)={vcc} v(xcolc_r13.n1)={vcc} v(xcolc_r13.n2)=0 v(xcolc_r14.n1)=0
+ v(xcolc_r14.n2)={vcc} v(xcolc_r15.n1)={vcc} v(xcolc_r15.n2)=0
Xrwl_a VSS VSS VSS RWLA_D VCC_D VDD_D VSS rwl_driver
Xwwl_a VSS WWLA_D VDD_D VSS wwl_driver
Xwbl_a VSS VSS WBLA_D VCC_D VDD_D VSS wbl_driver
Xpre_a RBLA_D VSS VDD_D VSS rbl_precharge
Xsense_a RBLA_D DOUTA VDD_D VSS sense_inverter
Vrwl_a RWLA_D RWLA 0
Vwwl_a WWLA_D WWLA 0
Vwbl_a WBLA_D WBLA 0
Vrbl_a RBLA_D RBLA 0
Vvdd_a VDDA 0 {vdd}
Vvcc_a VCCA 0 {vcc}
Xrwl_b VSS VSS VSS RWLB_D VCC_D VDD_D VSS rwl_driver
Xwwl_b VSS WWLB_D VDD_D VSS wwl_driver
Xwbl_b VSS VSS WBLB_D VCC_D VDD_D VSS wbl_driver
Xpre_b RBLB_D VSS VDD_D VSS rbl_precharge
Xsense_b RBLB_D DOUTB VDD_D VSS sense_inverter
Vrwl_b RWLB_D RWLB 0
Vwwl_b WWLB_D WWLB 0
Vwbl_b WBLB_D WBLB 0
Vrbl_b RBLB_D RBLB 0
Vvdd_b VDDB 0 {vdd}
Vvcc_b VCCB 0 {vcc}
Xrwl_c VSS VSS VSS RWLC_D VCC_D VDD_D VSS rwl_driver
Xwwl_c VSS WWLC_D VDD_D VSS wwl_driver
Xwbl_c VSS VSS WBLC_D VCC_D VDD_D VSS wbl_driver
Xpre_c RBLC_D VSS VDD_D VSS rbl_precharge
Xsense_c RBLC_D DOUTC VDD_D VSS sense_inverter
Vrwl_c RWLC_D RWLC 0
Vwwl_c WWLC_D WWLC 0
Vwbl_c WBLC_D WBLC 0
Vrbl_c RBLC_D RBLC 0
Vvdd_c VDDC 0 {vdd}
Vvcc_c VCCC 0 {vcc}
Vvdd_d VDD_D 0 {vdd}
Vvcc_d VCC_D 0 {vcc}

* The settling time reaches the control section as a parameter.
.csparam at_settle={settle}
.csparam at_largest={largest}
.csparam supply={vdd}

.control
let rail = 0
let settle = 0
let stop = 0
let largest = 0
let power = 0
let cells = 0
let row = 0

let rail = supply
let settle = at_settle
let stop = settle + 1n
let largest = at_largest
* every supply is constant, so large steps are taken
tran 10p $&stop 0 $&largest

* standby power of each periphery cell by supply, in pW
meas tran current find i(vvdd_rwl) at=$&settle
let power = -1e12 * rail * current
echo "rwl_driver_vdd_pw = $&power"
meas tran current find i(vvcc_rwl) at=$&settle
let power = -1e12 * v(vcc_rwl)[0] * current
echo "rwl_driver_vcc_pw = $&power"
meas tran current find i(vvdd_wwl) at=$&settle
let power = -1e12 * rail * current
echo "wwl_driver_vdd_pw = $&power"
meas tran current find i(vvdd_delay) at=$&settle
let power = -1e12 * rail * current
echo "write_delay_vdd_pw = $&power"
meas tran current find i(vvdd_wbl) at=$&settle
let power = -1e12 * rail * current
echo "wbl_driver_vdd_pw = $&power"
meas tran current find i(vvcc_wbl) at=$&settle
let power = -1e12 * v(vcc_wbl)[0] * current
echo "wbl_driver_vcc_pw = $&power"
meas tran current find i(vvdd_pre) at=$&settle
let power = -1e12 * rail * current
echo "rbl_precharge_vdd_pw = $&power"
meas tran current find i(vvdd_sense) at=$&settle
meas tran input find i(vsense_in) at=$&settle
let power = -1e12 * rail * (current + input)
echo "sense_inverter_vdd_pw = $&power"

* power into the cells' own pins, per cell, for each column pattern
foreach tag a b c
  meas tran rwl_in find i(vrwl_$tag) at=$&settle
  meas tran wwl_in find i(vwwl_$tag) at=$&settle
  meas tran wbl_in find i(vwbl_$tag) at=$&settle
  meas tran rbl_in find i(vrbl_$tag) at=$&settle
  meas tran well_in find i(vvdd_$tag) at=$&settle
  meas tran source_in find i(vvcc_$tag) at=$&settle
  meas tran rwl_level find v(rwl$tag) at=$&settle
  meas tran wwl_level find v(wwl$tag) at=$&settle
  meas tran wbl_level find v(wbl$tag) at=$&settle
  meas tran rbl_level find v(rbl$tag) at=$&settle
  let cells = rwl_level * rwl_in + wwl_level * wwl_in + wbl_level * wbl_in + rbl_level * rbl_in
  let cells = cells - rail * well_in - v(vcc$tag)[0] * source_in
  let cells = 1e12 * cells / 16
  echo "cell_pw_column_$tag = $&cells"
  let wbl_level = 1000 * wbl_level
  echo "wbl_standby_mv_$tag = $&wbl_level"
end

* cells of the three columns that no longer hold their pattern when the power is taken
let column_errors = 0
let row = 0
while row lt 16
  let odd = row - 2 * floor(row / 2)
  let pattern = v(xcola_r{$&row}.n1) - v(xcola_r{$&row}.n2)
  meas tran level find pattern at=$&settle
  let column_errors = column_errors + (level gt 0)
  let pattern = v(xcolb_r{$&row}.n1) - v(xcolb_r{$&row}.n2)
  meas tran level find pattern at=$&settle
  let column_errors = column_errors + (level lt 0)
  let pattern = v(xcolc_r{$&row}.n1) - v(xcolc_r{$&row}.n2)
  meas tran level find pattern at=$&settle
  let column_errors = column_errors + ((level gt 0) ne odd)
  let row = row + 1
end
echo "column_errors = $&column_errors"
.endc
.end
