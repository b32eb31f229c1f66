* write: each value written over the opposite one in row 15 of the cross slice, from three starts

* The word of row 15 is written through the real WWL, WBL and RWL drivers and
* the write delay, and cell (15,15) at the far end of WWL15 is watched.
* start 0: settled standby; 1: a read of the row ending one cycle before the
* write; 2: a write of the opposite word ending one cycle before the write
* Cases 0 to 5 write a uniform word, value 1 then 0, each from the three
* starts. Cases 6 to 8 write the mixed word, 1 into the far cell and 0 into
* the other 15 bits of the row, from the three starts: as the 15 bits flip,
* their MN1 draw current from WWL15 and the far cell's write slows.
.param edge=50p cycle=2n pulse={2 * cycle}
.param value=1 start=1 mixed=0
* cases first_case to last_case of the nine
.param first_case=0 last_case=8
* Steps of at most 20 ps: 40 ps moved single writes by up to 18 ps
* (doc/ci_budget.md, section "Step limits")
.param step_limit=20p
.param stored={start == 2 ? value : 1 - value}
.param pre_read={start == 1 ? vdd : 0}
.param pre_write={start == 2 ? vdd : 0}
.param pre_data={start == 0 ? 0 : (1 - value) * vdd}
.param data={value * vdd}
* bits 0 to 14 of row 15 take the far cell's value, or its opposite in the mixed word
.param rest={mixed ? 1 - value : value}
.param stored_rest={mixed ? 1 - stored : stored}
.param pre_data_rest={start == 0 ? 0 : (1 - rest) * vdd}
.param data_rest={rest * vdd}

* access from ta to te, write from tw to tf, stored value checked at tc; a
* write from standby has no access and starts at ta
.param ta=1n
.param te={ta + pulse}
.param tw={start == 0 ? ta : te + cycle}
.param tf={tw + pulse}
.param tc={tf + cycle}

Xdut IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE RIN IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE WIN DINR DINR DINR DINR DINR DINR DINR DINR DINR
+ DINR DINR DINR DINR DINR DINR DIN DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 WEN PCHN VCC VDD VSS lcsram16x16_cross
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
* VCC regulator with its rail resistance
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vidle IDLE 0 0

* RBL precharged but for the read
Vpchn PCHN 0 PWL(0 0 {ta - cycle / 4} 0 {ta - cycle / 4 + edge} {pre_read} {te} {pre_read} {te + edge} 0)
Vrin RIN 0 PWL(0 0 {ta} 0 {ta + edge} {pre_read} {te} {pre_read} {te + edge} 0)
* The access and the write are two sources in series, so that a write from
* standby may start before the empty access window ends.
Vwin WIN WIN_WRITE PWL(0 0 {ta} 0 {ta + edge} {pre_write} {te} {pre_write} {te + edge} 0)
Vwin_write WIN_WRITE 0 PWL(0 0 {tw} 0 {tw + edge} {vdd} {tf} {vdd} {tf + edge} 0)
Vwen WEN WEN_WRITE PWL(0 0 {ta} 0 {ta + edge} {pre_write} {te} {pre_write} {te + edge} 0)
Vwen_write WEN_WRITE 0 PWL(0 0 {tw} 0 {tw + edge} {vdd} {tf} {vdd} {tf + edge} 0)
* the data is set a quarter cycle ahead of the strobe and held as long after it
Vdin DIN DIN_WRITE PWL(0 0 {ta - cycle / 4} 0 {ta - cycle / 4 + edge} {pre_data} {te + cycle / 4} {pre_data}
+ {te + cycle / 4 + edge} 0)
Vdin_write DIN_WRITE 0 PWL(0 0 {tw - cycle / 4} 0 {tw - cycle / 4 + edge} {data} {tf + cycle / 4} {data}
+ {tf + cycle / 4 + edge} 0)
* DIN0 to DIN14
Vdinr DINR DINR_WRITE PWL(0 0 {ta - cycle / 4} 0 {ta - cycle / 4 + edge} {pre_data_rest} {te + cycle / 4}
+ {pre_data_rest} {te + cycle / 4 + edge} 0)
Vdinr_write DINR_WRITE 0 PWL(0 0 {tw - cycle / 4} 0 {tw - cycle / 4 + edge} {data_rest} {tf + cycle / 4}
+ {data_rest} {tf + cycle / 4 + edge} 0)

* row 15 holds the opposite of what the access leaves, column 15 holds 1 elsewhere
.ic v(xdut.xbit_r15_c0.n1)={stored_rest * vcc} v(xdut.xbit_r15_c0.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c1.n1)={stored_rest * vcc} v(xdut.xbit_r15_c1.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c2.n1)={stored_rest * vcc} v(xdut.xbit_r15_c2.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c3.n1)={stored_rest * vcc} v(xdut.xbit_r15_c3.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c4.n1)={stored_rest * vcc} v(xdut.xbit_r15_c4.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c5.n1)={stored_rest * vcc} v(xdut.xbit_r15_c5.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c6.n1)={stored_rest * vcc} v(xdut.xbit_r15_c6.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c7.n1)={stored_rest * vcc} v(xdut.xbit_r15_c7.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c8.n1)={stored_rest * vcc} v(xdut.xbit_r15_c8.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c9.n1)={stored_rest * vcc} v(xdut.xbit_r15_c9.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c10.n1)={stored_rest * vcc} v(xdut.xbit_r15_c10.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c11.n1)={stored_rest * vcc} v(xdut.xbit_r15_c11.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c12.n1)={stored_rest * vcc} v(xdut.xbit_r15_c12.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c13.n1)={stored_rest * vcc} v(xdut.xbit_r15_c13.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c14.n1)={stored_rest * vcc} v(xdut.xbit_r15_c14.n2)={(1 - stored_rest) * vcc}
+ v(xdut.xbit_r15_c15.n1)={stored * vcc} v(xdut.xbit_r15_c15.n2)={(1 - stored) * vcc}
+ v(xdut.xbit_r0_c15.n1)={vcc} v(xdut.xbit_r0_c15.n2)=0 v(xdut.xbit_r1_c15.n1)={vcc}
+ v(xdut.xbit_r1_c15.n2)=0 v(xdut.xbit_r2_c15.n1)={vcc} v(xdut.xbit_r2_c15.n2)=0
+ v(xdut.xbit_r3_c15.n1)={vcc} v(xdut.xbit_r3_c15.n2)=0 v(xdut.xbit_r4_c15.n1)={vcc}
+ v(xdut.xbit_r4_c15.n2)=0 v(xdut.xbit_r5_c15.n1)={vcc} v(xdut.xbit_r5_c15.n2)=0
+ v(xdut.xbit_r6_c15.n1)={vcc} v(xdut.xbit_r6_c15.n2)=0 v(xdut.xbit_r7_c15.n1)={vcc}
+ v(xdut.xbit_r7_c15.n2)=0 v(xdut.xbit_r8_c15.n1)={vcc} v(xdut.xbit_r8_c15.n2)=0
+ v(xdut.xbit_r9_c15.n1)={vcc} v(xdut.xbit_r9_c15.n2)=0 v(xdut.xbit_r10_c15.n1)={vcc}
+ v(xdut.xbit_r10_c15.n2)=0 v(xdut.xbit_r11_c15.n1)={vcc} v(xdut.xbit_r11_c15.n2)=0
+ v(xdut.xbit_r12_c15.n1)={vcc} v(xdut.xbit_r12_c15.n2)=0 v(xdut.xbit_r13_c15.n1)={vcc}
+ v(xdut.xbit_r13_c15.n2)=0 v(xdut.xbit_r14_c15.n1)={vcc} v(xdut.xbit_r14_c15.n2)=0

* The times reach the control section as parameters, because an operating
* point of the slice alone takes several seconds.
.csparam at_access={ta}
.csparam at_access_end={te}
.csparam at_write={tw}
.csparam at_fall={tf}
.csparam at_check={tc}
.csparam at_step={step_limit}
.csparam at_loaded_value={value}
.csparam at_loaded_start={start}
.csparam at_loaded_mixed={mixed}
.csparam at_first={first_case}
.csparam at_last={last_case}
.csparam supply={vdd}
.csparam regulator={vcc}

.include slice_standby.sp

* SPARSE factors the dense rails of the extracted slice many times slower
.options klu

.control
* loop state in the const plot, so it outlives the runs' plots
let case = 0
let measured = 0
let partner = 0
let parts = 0
let part = 0
let value = 0
let start = 0
let tw = 0
let tf = 0
let tc = 0
let stop = 0
let rail = 0
let half = 0
let middle = 0
let level = 0
let n1_start = 0
let n2_start = 0
let written = 0
let opposite = 0
let write_ns = 0
let input_ns = 0
let low = 0
let lag = 0
let strobe = 0
let from = 0
let reference = 0
let first = 0
let last = 0
let single = 0
let step = 0
let runs = 0
let loaded_value = 0
let loaded_start = 0
let loaded_mixed = 0
let mixed = 0

* The access of a start-2 case is the start-0 write of the other value, the
* same operating point and edges, so it is measured in the same transient
* as that case (0 in 5, 3 in 2) and checked as the second write begins.
let first = at_first
let last = at_last
let single = first eq last
let case = first
* reloading the slice costs about a second, so the netlist as read serves
* the first case whose values it already has
let loaded_value = at_loaded_value
let loaded_start = at_loaded_start
let loaded_mixed = at_loaded_mixed
while case le last
  let mixed = case ge 6
  let value = 1 - floor(case / 3) + 2 * mixed
  let start = case - 3 * floor(case / 3)
  * the access of a mixed word's start-2 case is no case of its own
  let partner = (1 - mixed) * ((start eq 2) * (5 - case) + (start eq 0) * (5 - case))
  let parts = 1 + (1 - mixed) * (start eq 2) * (partner ge first) * (partner le last)
  if (1 - mixed) * (start eq 0) * (partner ge first) * (partner le last)
    let parts = 0
  end
  let step = at_step
  * the measurement below takes value over for the case it measures
  let value = 1 - floor(case / 3) + 2 * mixed
  if parts gt 0
    if (value ne loaded_value) + (start ne loaded_start) + (mixed ne loaded_mixed)
      alterparam value=$&value
      alterparam start=$&start
      alterparam mixed=$&mixed
      reset
      let loaded_value = value
      let loaded_start = start
      let loaded_mixed = mixed
    end
    let rail = supply
    let half = rail / 2
    let middle = (regulator + rail) / 2
    let stop = at_check + 0.1n
    tran 5p $&stop 0 $&step
  end

  let part = 0
  while part lt parts
    if part eq 0
      let measured = case
      let tw = at_write
      let tf = at_fall
      let tc = at_check
    else
      let measured = partner
      let tw = at_access
      let tf = at_access_end
      let tc = at_write
    end
    let value = 1 - floor(measured / 3) + 2 * (measured ge 6)

    meas tran n1_at find v(xdut.xbit_r15_c15.n1) at=$&tw
    meas tran n2_at find v(xdut.xbit_r15_c15.n2) at=$&tw
    meas tran n1_end find v(xdut.xbit_r15_c15.n1) at=$&tc
    meas tran n2_end find v(xdut.xbit_r15_c15.n2) at=$&tc
    let n1_start = n1_at
    let n2_start = n2_at
    * each edge is forced across its level at the check, so that a dead
    * driver gives a late edge and not a failed measure
    meas tran input_at when v(win)=$&half rise=1 from=$&tw
    let probe = v(xdut.wwl15) * (time lt tc) + rail * (time ge tc)
    meas tran wwl_at when probe=$&half rise=1 from=$&tw
    meas tran wen_at when v(wen)=$&half rise=1 from=$&tw
    let probe = v(xdut.wr) * (time lt tc) + rail * (time ge tc)
    meas tran wr_at when probe=$&half rise=1 from=$&tw
    let probe = v(xdut.rwl15) * (time lt tc) + rail * (time ge tc)
    meas tran rwl_at when probe=$&middle rise=1 from=$&tw

    * the arc starts at WWL, or at the strobe where WWL never rose
    let reference = (wwl_at lt tf) * wwl_at + (wwl_at ge tf) * input_at

    * WWL while it feeds MN1 of the whole row, from the RWL edge to its fall
    let from = rwl_at + 0.2n
    let from = (from lt tf - 0.2n) * from + (from ge tf - 0.2n) * (tf - 0.2n)
    meas tran wwl_low min v(xdut.wwl15) from=$&from to=$&tf
    let low = wwl_low

    * N2 past its rail level; the probe is forced across the level at the
    * window end, so the crossing always exists
    if value eq 1
      let level = 0.1 * rail
      let probe = v(xdut.xbit_r15_c15.n2) * (time lt tc)
      meas tran cross when probe=$&level fall=1 from=$&reference
      let opposite = n1_start lt n2_start
      let written = n1_end gt n2_end
    else
      let level = 0.9 * rail
      let probe = v(xdut.xbit_r15_c15.n2) * (time lt tf) + rail * (time ge tc)
      meas tran cross when probe=$&level rise=1 from=$&reference
      let opposite = n1_start gt n2_start
      let written = n1_end lt n2_end
    end
    let written = written * opposite
    let cross = (cross lt tc) * cross + (cross ge tc) * tc
    let written = written * (wwl_at lt tf)
    let write_ns = 1e9 * (written * (cross - reference) + (1 - written) * (tc - reference))
    let input_ns = write_ns + 1e9 * (reference - input_at)
    let lag = 1e9 * (rwl_at - wwl_at)
    let strobe = 1e9 * (wr_at - wen_at)
    if measured eq 0
      echo "write1_standby_ns = $&write_ns"
      echo "write1_standby_from_input_ns = $&input_ns"
      echo "write1_standby_n2_v = $&n2_start"
      echo "wwl_to_rwl_ns = $&lag"
      echo "write_delay_ns = $&strobe"
    end
    if measured eq 1
      echo "write1_after_read_ns = $&write_ns"
      echo "write1_after_read_from_input_ns = $&input_ns"
      echo "write1_after_read_n2_v = $&n2_start"
    end
    if measured eq 2
      echo "write1_after_write_ns = $&write_ns"
      echo "write1_after_write_from_input_ns = $&input_ns"
      echo "write1_after_write_n2_v = $&n2_start"
    end
    if measured eq 3
      echo "write0_standby_ns = $&write_ns"
      echo "write0_standby_from_input_ns = $&input_ns"
      echo "write0_standby_wwl_v = $&low"
    end
    if measured eq 4
      echo "write0_after_read_ns = $&write_ns"
      echo "write0_after_read_from_input_ns = $&input_ns"
      echo "write0_after_read_wwl_v = $&low"
    end
    if measured eq 5
      echo "write0_after_write_ns = $&write_ns"
      echo "write0_after_write_from_input_ns = $&input_ns"
      echo "write0_after_write_wwl_v = $&low"
    end
    if measured eq 6
      echo "write1_mixed_standby_ns = $&write_ns"
      echo "write1_mixed_standby_from_input_ns = $&input_ns"
      echo "write1_mixed_standby_n2_v = $&n2_start"
      echo "write1_mixed_standby_wwl_v = $&low"
    end
    if measured eq 7
      echo "write1_mixed_after_read_ns = $&write_ns"
      echo "write1_mixed_after_read_from_input_ns = $&input_ns"
      echo "write1_mixed_after_read_n2_v = $&n2_start"
      echo "write1_mixed_after_read_wwl_v = $&low"
    end
    if measured eq 8
      echo "write1_mixed_after_write_ns = $&write_ns"
      echo "write1_mixed_after_write_from_input_ns = $&input_ns"
      echo "write1_mixed_after_write_n2_v = $&n2_start"
      echo "write1_mixed_after_write_wwl_v = $&low"
    end
    if single
      echo "write_ns = $&write_ns"
      echo "write_from_input_ns = $&input_ns"
    end
    let part = part + 1
  end
  let runs = runs + (parts gt 0)
  let case = case + 1
end
echo "write_runs = $&runs"
.endc
.end
