* standby: the stored values of row 15 and column 15 through a standby on the real RWL drivers

* Row 15 and column 15 of the cross slice hold a checkerboard, 1 where the
* row and column numbers add up to an odd number. After hold the precharge
* is released, row 15 is read through the sense inverters and the other rows
* are woken together, so that a value lost in standby shows at full supply.
.param edge=50p hold=2u width=3n largest=200n
.param read={hold + 1n}
.param wake={read + width + 1n}
.param check={wake + 2n}

Xdut WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE RIN
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ IDLE PCHN VCC VDD VSS lcsram16x16_cross
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
* VCC regulator with its rail resistance
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vidle IDLE 0 0
Vpchn PCHN 0 PWL(0 0 {hold} 0 {hold + edge} {vdd})
Vrin RIN 0 PWL(0 0 {read} 0 {read + edge} {vdd} {read + width} {vdd} {read + width + edge} 0)
Vwake WAKE 0 PWL(0 0 {wake} 0 {wake + edge} {vdd})

.ic v(xdut.xbit_r15_c0.n1)={vcc} v(xdut.xbit_r15_c0.n2)=0 v(xdut.xbit_r15_c1.n1)=0
+ v(xdut.xbit_r15_c1.n2)={vcc} v(xdut.xbit_r15_c2.n1)={vcc} v(xdut.xbit_r15_c2.n2)=0
+ v(xdut.xbit_r15_c3.n1)=0 v(xdut.xbit_r15_c3.n2)={vcc} v(xdut.xbit_r15_c4.n1)={vcc}
+ v(xdut.xbit_r15_c4.n2)=0 v(xdut.xbit_r15_c5.n1)=0 v(xdut.xbit_r15_c5.n2)={vcc}
+ v(xdut.xbit_r15_c6.n1)={vcc} v(xdut.xbit_r15_c6.n2)=0 v(xdut.xbit_r15_c7.n1)=0
+ v(xdut.xbit_r15_c7.n2)={vcc} v(xdut.xbit_r15_c8.n1)={vcc} v(xdut.xbit_r15_c8.n2)=0
+ v(xdut.xbit_r15_c9.n1)=0 v(xdut.xbit_r15_c9.n2)={vcc} v(xdut.xbit_r15_c10.n1)={vcc}
+ v(xdut.xbit_r15_c10.n2)=0 v(xdut.xbit_r15_c11.n1)=0 v(xdut.xbit_r15_c11.n2)={vcc}
+ v(xdut.xbit_r15_c12.n1)={vcc} v(xdut.xbit_r15_c12.n2)=0 v(xdut.xbit_r15_c13.n1)=0
+ v(xdut.xbit_r15_c13.n2)={vcc} v(xdut.xbit_r15_c14.n1)={vcc} v(xdut.xbit_r15_c14.n2)=0
+ v(xdut.xbit_r15_c15.n1)=0 v(xdut.xbit_r15_c15.n2)={vcc} v(xdut.xbit_r0_c15.n1)={vcc}
+ v(xdut.xbit_r0_c15.n2)=0 v(xdut.xbit_r1_c15.n1)=0 v(xdut.xbit_r1_c15.n2)={vcc}
+ v(xdut.xbit_r2_c15.n1)={vcc} v(xdut.xbit_r2_c15.n2)=0 v(xdut.xbit_r3_c15.n1)=0
+ v(xdut.xbit_r3_c15.n2)={vcc} v(xdut.xbit_r4_c15.n1)={vcc} v(xdut.xbit_r4_c15.n2)=0
+ v(xdut.xbit_r5_c15.n1)=0 v(xdut.xbit_r5_c15.n2)={vcc} v(xdut.xbit_r6_c15.n1)={vcc}
+ v(xdut.xbit_r6_c15.n2)=0 v(xdut.xbit_r7_c15.n1)=0 v(xdut.xbit_r7_c15.n2)={vcc}
+ v(xdut.xbit_r8_c15.n1)={vcc} v(xdut.xbit_r8_c15.n2)=0 v(xdut.xbit_r9_c15.n1)=0
+ v(xdut.xbit_r9_c15.n2)={vcc} v(xdut.xbit_r10_c15.n1)={vcc} v(xdut.xbit_r10_c15.n2)=0
+ v(xdut.xbit_r11_c15.n1)=0 v(xdut.xbit_r11_c15.n2)={vcc} v(xdut.xbit_r12_c15.n1)={vcc}
+ v(xdut.xbit_r12_c15.n2)=0 v(xdut.xbit_r13_c15.n1)=0 v(xdut.xbit_r13_c15.n2)={vcc}
+ v(xdut.xbit_r14_c15.n1)={vcc} v(xdut.xbit_r14_c15.n2)=0

* The times reach the control section as parameters, because an operating
* point of the slice alone takes several seconds.
.csparam at_hold={hold}
.csparam at_largest={largest}
.csparam at_read={read}
.csparam at_width={width}
.csparam at_check={check}
.csparam supply={vdd}

.include slice_standby.sp

* SPARSE factors the dense rails of the extracted slice many times slower
.options klu

.control
let rail = 0
let half = 0
let stop = 0
let sample = 0
let errors = 0
let column = 0
let row = 0
let stored = 0
let high = 0
let margin = 0
let least = 0
let check = 0
let held_at = 0
let largest = 0

let rail = supply
let half = rail / 2
let sample = at_read + at_width - 0.1n
let check = at_check
let stop = check + 0.1n
let held_at = at_hold
let largest = at_largest
* the standby holds nothing but leakage, so large steps are taken there
tran 10p $&stop 0 $&largest

* N1 less N2 of every cell watched, positive for a stored 1
let d_r15_c0 = v(xdut.xbit_r15_c0.n1) - v(xdut.xbit_r15_c0.n2)
let d_r15_c1 = v(xdut.xbit_r15_c1.n1) - v(xdut.xbit_r15_c1.n2)
let d_r15_c2 = v(xdut.xbit_r15_c2.n1) - v(xdut.xbit_r15_c2.n2)
let d_r15_c3 = v(xdut.xbit_r15_c3.n1) - v(xdut.xbit_r15_c3.n2)
let d_r15_c4 = v(xdut.xbit_r15_c4.n1) - v(xdut.xbit_r15_c4.n2)
let d_r15_c5 = v(xdut.xbit_r15_c5.n1) - v(xdut.xbit_r15_c5.n2)
let d_r15_c6 = v(xdut.xbit_r15_c6.n1) - v(xdut.xbit_r15_c6.n2)
let d_r15_c7 = v(xdut.xbit_r15_c7.n1) - v(xdut.xbit_r15_c7.n2)
let d_r15_c8 = v(xdut.xbit_r15_c8.n1) - v(xdut.xbit_r15_c8.n2)
let d_r15_c9 = v(xdut.xbit_r15_c9.n1) - v(xdut.xbit_r15_c9.n2)
let d_r15_c10 = v(xdut.xbit_r15_c10.n1) - v(xdut.xbit_r15_c10.n2)
let d_r15_c11 = v(xdut.xbit_r15_c11.n1) - v(xdut.xbit_r15_c11.n2)
let d_r15_c12 = v(xdut.xbit_r15_c12.n1) - v(xdut.xbit_r15_c12.n2)
let d_r15_c13 = v(xdut.xbit_r15_c13.n1) - v(xdut.xbit_r15_c13.n2)
let d_r15_c14 = v(xdut.xbit_r15_c14.n1) - v(xdut.xbit_r15_c14.n2)
let d_r15_c15 = v(xdut.xbit_r15_c15.n1) - v(xdut.xbit_r15_c15.n2)
let d_r0_c15 = v(xdut.xbit_r0_c15.n1) - v(xdut.xbit_r0_c15.n2)
let d_r1_c15 = v(xdut.xbit_r1_c15.n1) - v(xdut.xbit_r1_c15.n2)
let d_r2_c15 = v(xdut.xbit_r2_c15.n1) - v(xdut.xbit_r2_c15.n2)
let d_r3_c15 = v(xdut.xbit_r3_c15.n1) - v(xdut.xbit_r3_c15.n2)
let d_r4_c15 = v(xdut.xbit_r4_c15.n1) - v(xdut.xbit_r4_c15.n2)
let d_r5_c15 = v(xdut.xbit_r5_c15.n1) - v(xdut.xbit_r5_c15.n2)
let d_r6_c15 = v(xdut.xbit_r6_c15.n1) - v(xdut.xbit_r6_c15.n2)
let d_r7_c15 = v(xdut.xbit_r7_c15.n1) - v(xdut.xbit_r7_c15.n2)
let d_r8_c15 = v(xdut.xbit_r8_c15.n1) - v(xdut.xbit_r8_c15.n2)
let d_r9_c15 = v(xdut.xbit_r9_c15.n1) - v(xdut.xbit_r9_c15.n2)
let d_r10_c15 = v(xdut.xbit_r10_c15.n1) - v(xdut.xbit_r10_c15.n2)
let d_r11_c15 = v(xdut.xbit_r11_c15.n1) - v(xdut.xbit_r11_c15.n2)
let d_r12_c15 = v(xdut.xbit_r12_c15.n1) - v(xdut.xbit_r12_c15.n2)
let d_r13_c15 = v(xdut.xbit_r13_c15.n1) - v(xdut.xbit_r13_c15.n2)
let d_r14_c15 = v(xdut.xbit_r14_c15.n1) - v(xdut.xbit_r14_c15.n2)

* row 15 read through the sense inverters, DOUT high for a stored 1
let least = rail
let column = 0
while column lt 16
  let stored = (column + 15) - 2 * floor((column + 15) / 2)
  meas tran dout find v(dout{$&column}) at=$&sample
  meas tran held find d_r15_c{$&column} at=$&held_at
  let high = dout gt half
  let errors = errors + (high ne stored)
  let margin = (2 * stored - 1) * held
  let least = (margin lt least) * margin + (margin ge least) * least
  let column = column + 1
end

* the other rows of column 15, woken together
let row = 0
while row lt 15
  let stored = (row + 15) - 2 * floor((row + 15) / 2)
  meas tran woken find d_r{$&row}_c15 at=$&check
  meas tran held find d_r{$&row}_c15 at=$&held_at
  let high = woken gt 0
  let errors = errors + (high ne stored)
  let margin = (2 * stored - 1) * held
  let least = (margin lt least) * margin + (margin ge least) * least
  let row = row + 1
end
let least = 1000 * least
echo "hold_errors = $&errors"
echo "hold_margin_mv = $&least"

* RWL of the row read, as its driver holds it in standby
meas tran rwl_held find v(xdut.rwl15) at=$&held_at
let rwl_held = 1000 * rwl_held
echo "rwl_standby_mv = $&rwl_held"

.endc
.end
