* isolation: writes and reads of row 15 against the other rows of column 15

* Row 15 and column 15 of the cross slice start with every cell at start.
* Row 15 is written with the opposite word, held in standby for hold and read
* through the sense inverters; it is then written back to start, held again
* and read once more with RWL15 high for window. Last, the other rows are
* woken together and the cells of column 15 are compared with start. With
* start at 1 the first write is a word of 0 over a row of 1 with the other 15
* cells of the column at 1, and the long read holds RBL low under 16 cells of 1.
.param edge=50p cycle=2n pulse={2 * cycle} width=3n hold=2u window=1u largest=50n
.param start=1
.param first={(1 - start) * vdd}
.param second={start * vdd}

* write 1 from tw1, read 1 from tr1, write 2 from tw2, read 2 from tr2
.param tw1=1n
.param tf1={tw1 + pulse}
.param tr1={tf1 + hold}
.param tw2={tr1 + width + cycle}
.param tf2={tw2 + pulse}
.param tr2={tf2 + hold}
.param twake={tr2 + window + cycle}
.param tcheck={twake + cycle}

Xdut WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE RIN
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE WIN
+ DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ WEN PCHN VCC VDD VSS lcsram16x16_cross
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
* VCC regulator with its rail resistance
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vidle IDLE 0 0

* the precharge is off for each read and from the second read on
Vpchn PCHN 0 PWL(0 0 {tr1 - cycle / 4} 0 {tr1 - cycle / 4 + edge} {vdd} {tr1 + width} {vdd}
+ {tr1 + width + edge} 0 {tr2 - cycle / 4} 0 {tr2 - cycle / 4 + edge} {vdd})
Vrin RIN 0 PWL(0 0 {tr1} 0 {tr1 + edge} {vdd} {tr1 + width} {vdd} {tr1 + width + edge} 0
+ {tr2} 0 {tr2 + edge} {vdd} {tr2 + window} {vdd} {tr2 + window + edge} 0)
Vwin WIN 0 PWL(0 0 {tw1} 0 {tw1 + edge} {vdd} {tf1} {vdd} {tf1 + edge} 0
+ {tw2} 0 {tw2 + edge} {vdd} {tf2} {vdd} {tf2 + edge} 0)
Vwen WEN 0 PWL(0 0 {tw1} 0 {tw1 + edge} {vdd} {tf1} {vdd} {tf1 + edge} 0
+ {tw2} 0 {tw2 + edge} {vdd} {tf2} {vdd} {tf2 + edge} 0)
* the data is set a quarter cycle ahead of the strobe and held as long after it
Vdin DIN 0 PWL(0 0 {tw1 - cycle / 4} 0 {tw1 - cycle / 4 + edge} {first} {tf1 + cycle / 4} {first}
+ {tf1 + cycle / 4 + edge} 0 {tw2 - cycle / 4} 0 {tw2 - cycle / 4 + edge} {second}
+ {tf2 + cycle / 4} {second} {tf2 + cycle / 4 + edge} 0)
Vwake WAKE 0 PWL(0 0 {twake} 0 {twake + edge} {vdd})

.ic v(xdut.xbit_r15_c0.n1)={start * vcc} v(xdut.xbit_r15_c0.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c1.n1)={start * vcc} v(xdut.xbit_r15_c1.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c2.n1)={start * vcc} v(xdut.xbit_r15_c2.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c3.n1)={start * vcc} v(xdut.xbit_r15_c3.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c4.n1)={start * vcc} v(xdut.xbit_r15_c4.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c5.n1)={start * vcc} v(xdut.xbit_r15_c5.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c6.n1)={start * vcc} v(xdut.xbit_r15_c6.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c7.n1)={start * vcc} v(xdut.xbit_r15_c7.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c8.n1)={start * vcc} v(xdut.xbit_r15_c8.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c9.n1)={start * vcc} v(xdut.xbit_r15_c9.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c10.n1)={start * vcc} v(xdut.xbit_r15_c10.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c11.n1)={start * vcc} v(xdut.xbit_r15_c11.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c12.n1)={start * vcc} v(xdut.xbit_r15_c12.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c13.n1)={start * vcc} v(xdut.xbit_r15_c13.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c14.n1)={start * vcc} v(xdut.xbit_r15_c14.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r15_c15.n1)={start * vcc} v(xdut.xbit_r15_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r0_c15.n1)={start * vcc} v(xdut.xbit_r0_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r1_c15.n1)={start * vcc} v(xdut.xbit_r1_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r2_c15.n1)={start * vcc} v(xdut.xbit_r2_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r3_c15.n1)={start * vcc} v(xdut.xbit_r3_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r4_c15.n1)={start * vcc} v(xdut.xbit_r4_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r5_c15.n1)={start * vcc} v(xdut.xbit_r5_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r6_c15.n1)={start * vcc} v(xdut.xbit_r6_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r7_c15.n1)={start * vcc} v(xdut.xbit_r7_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r8_c15.n1)={start * vcc} v(xdut.xbit_r8_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r9_c15.n1)={start * vcc} v(xdut.xbit_r9_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r10_c15.n1)={start * vcc} v(xdut.xbit_r10_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r11_c15.n1)={start * vcc} v(xdut.xbit_r11_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r12_c15.n1)={start * vcc} v(xdut.xbit_r12_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r13_c15.n1)={start * vcc} v(xdut.xbit_r13_c15.n2)={(1 - start) * vcc}
+ v(xdut.xbit_r14_c15.n1)={start * vcc} v(xdut.xbit_r14_c15.n2)={(1 - start) * vcc}

* The times reach the control section as parameters, because an operating
* point of the slice alone takes several seconds.
.csparam at_fall1={tf1}
.csparam at_read1={tr1}
.csparam at_read2={tr2}
.csparam at_width={width}
.csparam at_window={window}
.csparam at_check={tcheck}
.csparam at_largest={largest}
.csparam supply={vdd}

.include slice_standby.sp

* SPARSE factors the dense rails of the extracted slice many times slower
.options klu

.control
* loop state in the const plot, so it outlives the runs' plots
let start = 1
let errors = 0
let case_errors = 0
let rail = 0
let half = 0
let stop = 0
let first_at = 0
let second_at = 0
let check = 0
let column = 0
let row = 0
let high = 0
let from = 0
let to = 0
let low = 0
let largest = 0

* start 1 first, with the word of 0 over a row of 1, then start 0
* reloading the slice costs about a second, so the first case runs on the
* netlist as read
while start ge 0
  if start ne 1
    alterparam start=$&start
    reset
  end
  let rail = supply
  let half = rail / 2
  let first_at = at_read1 + at_width - 0.1n
  let second_at = at_read2 + at_window - 0.1n
  let check = at_check
  let stop = check + 0.1n
  let largest = at_largest
  let from = at_fall1 - 1n
  let to = at_fall1
  * the standby and the long read hold nothing but leakage, so large steps are taken there
  tran 10p $&stop 0 $&largest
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

  * both reads of row 15, DOUT high for a 1
  let case_errors = 0
  let column = 0
  while column lt 16
    meas tran dout find v(dout{$&column}) at=$&first_at
    let high = dout gt half
    let case_errors = case_errors + (high ne (1 - start))
    meas tran dout find v(dout{$&column}) at=$&second_at
    let high = dout gt half
    let case_errors = case_errors + (high ne start)
    let column = column + 1
  end

  * the other cells of column 15, woken at full supply
  let row = 0
  while row lt 15
    meas tran woken find d_r{$&row}_c15 at=$&check
    let high = woken gt 0
    let case_errors = case_errors + (high ne start)
    let row = row + 1
  end
  echo "errors_start{$&start} = $&case_errors"
  let errors = errors + case_errors

  * WWL at the far cell over the last nanosecond of the word of 0 written over 1
  if start eq 1
    meas tran wwl_low min v(xdut.wwl15) from=$&from to=$&to
    let low = wwl_low
    echo "wwl_far_v = $&low"

    * RBL15 over the long read of 16 cells of 1, from 10 ns after its start
    let from = at_read2 + 10n
    let to = at_read2 + at_window
    meas tran rbl_high max v(xdut.rbl15) from=$&from to=$&to
    let low = rbl_high
    echo "rbl_long_read_v = $&low"
  end
  let start = start - 1
end
echo "errors = $&errors"
.endc
.end
