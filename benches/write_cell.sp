* write_cell: each value written over the opposite one in lcsram_bit, from three starts
* The word lines and WBL are ideal sources here; the block-level write bench drives the real drivers.

.param tr=50p delay=0.6n cycle=2n gap=2n
* longest time step; a study of long gaps may raise it
.param tmax=20p
.param value=1 start=0

* start 0: settled standby; 1: a read of the row ending one gap before the
* write; 2: a write of the opposite value ending one gap before the write
.param stored={start == 2 ? value : 1 - value}
.param pre_rwl={start >= 1 ? vdd : vcc}
.param pre_wwl={start == 2 ? vdd : 0}
.param pre_wbl={start == 2 ? (1 - value) * vdd : vcc}
.param data={value * vdd}
.param rwl0={vcc}

* access from ta to te, write from tw to tf, stored value checked at tc
.param ta=2.1n
.param te={ta + cycle}
.param wait={gap}
.param tw={te + wait}
.param tf={tw + delay + cycle}
.param tc={tf + cycle}

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
* VCC regulator with its rail resistance
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}

Vrwl RWL 0 PWL(0 {rwl0} {ta} {vcc} {ta+tr} {pre_rwl} {te} {pre_rwl} {te+tr} {vcc}
+ {tw+delay} {vcc} {tw+delay+tr} {vdd} {tf} {vdd} {tf+tr} {vcc})
Vwwl WWL 0 PWL(0 0 {ta-delay} 0 {ta-delay+tr} {pre_wwl} {te} {pre_wwl} {te+tr} 0
+ {tw} 0 {tw+tr} {vdd} {tf} {vdd} {tf+tr} 0)
Vwbl WBL 0 PWL(0 {vcc} {ta-delay-0.5n} {vcc} {ta-delay-0.5n+tr} {pre_wbl} {te+0.5n} {pre_wbl} {te+0.5n+tr} {vcc}
+ {tw-0.5n} {vcc} {tw-0.5n+tr} {data} {tf+0.5n} {data} {tf+0.5n+tr} {vcc})

* carry the times into the control section
Vtw AT_WRITE 0 {tw}
Vtf AT_FALL 0 {tf}
Vtc AT_CHECK 0 {tc}
Vtmax AT_STEP 0 {tmax}
Vdelay AT_DELAY 0 {delay}
* Holds N1 at V(F) for the trip point of the MN2/MP2 inverter with RWL at
* VDD; its gain is 0 in the writes.
Vf F 0 0
Bf FA 0 V = V(F) - V(xbit.n1)
Gf 0 xbit.n1 FA 0 0

.ic v(xbit.n1)={stored * vcc} v(xbit.n2)={(1 - stored) * vcc}

.control
* loop state in the const plot, so it outlives the runs' plots
let case = 0
let value = 0
let start = 0
let tw = 0
let tf = 0
let tc = 0
let ws = 0
let stop = 0
let step = 0
let rail = 0
let level = 0
let n1_start = 0
let n2_start = 0
let opposite = 0
let written = 0
let write_ns = 0
let off_mv = 0
let high = 0
let from = 0
let late = 0

* value 1 then 0, each from standby, after a read and after a write
while case lt 6
  let value = 1 - floor(case / 3)
  let start = case - 3 * floor(case / 3)
  alterparam value=$&value
  alterparam start=$&start
  reset
  op
  let tw = v(at_write)
  let tf = v(at_fall)
  let tc = v(at_check)
  let rail = v(vdd)
  let ws = tw + 25p
  let stop = tc + 0.1n
  let step = v(at_step)
  tran 5p $&stop 0 $&step

  meas tran n1_at find v(xbit.n1) at=$&tw
  meas tran n2_at find v(xbit.n2) at=$&tw
  meas tran vcc_at find v(vcc) at=$&tw
  meas tran n1_end find v(xbit.n1) at=$&tc
  meas tran n2_end find v(xbit.n2) at=$&tc
  let n1_start = n1_at
  let n2_start = n2_at

  * N2 past its rail level; the probe is forced across the level at the
  * window end, so the crossing always exists
  if value eq 1
    let level = 0.1 * rail
    let probe = v(xbit.n2) * (time lt tc)
    meas tran cross when probe=$&level fall=1 from=$&ws
    let opposite = n1_start lt n2_start
    let written = n1_end gt n2_end
  else
    let level = 0.9 * rail
    let probe = v(xbit.n2) * (time lt tf) + rail * (time ge tc)
    meas tran cross when probe=$&level rise=1 from=$&ws
    let opposite = n1_start gt n2_start
    let written = n1_end lt n2_end
  end
  let written = written * opposite
  if value eq 0
    * the divider level once N2 is past its rail level, or from the RWL edge
    let from = tw + v(at_delay) + 50p
    let late = (cross le from) + (cross ge tf - 10p)
    let from = (late gt 0) * from + (late eq 0) * cross
    meas tran n1_high max v(xbit.n1) from=$&from to=$&tf
    let high = n1_high
  end
  let cross = (cross lt tc) * cross + (cross ge tc) * tc
  let write_ns = 1e9 * (written * (cross - ws) + (1 - written) * (tc - ws))

  if case eq 0
    let off_mv = 1000 * abs(n2_start - vcc_at)
    echo "write1_standby_n1_v = $&n1_start"
    echo "write1_standby_n2_v = $&n2_start"
    echo "write1_standby_ns = $&write_ns"
    echo "standby_n2_mv = $&off_mv"
  end
  if case eq 1
    echo "write1_after_read_n1_v = $&n1_start"
    echo "write1_after_read_n2_v = $&n2_start"
    echo "write1_after_read_ns = $&write_ns"
  end
  if case eq 2
    echo "write1_after_write_n1_v = $&n1_start"
    echo "write1_after_write_n2_v = $&n2_start"
    echo "write1_after_write_ns = $&write_ns"
  end
  if case eq 3
    echo "write0_standby_n1_v = $&n1_start"
    echo "write0_standby_n2_v = $&n2_start"
    echo "write0_standby_ns = $&write_ns"
    echo "write0_standby_n1_high_v = $&high"
  end
  if case eq 4
    echo "write0_after_read_n1_v = $&n1_start"
    echo "write0_after_read_n2_v = $&n2_start"
    echo "write0_after_read_ns = $&write_ns"
    echo "write0_after_read_n1_high_v = $&high"
  end
  if case eq 5
    echo "write0_after_write_n1_v = $&n1_start"
    echo "write0_after_write_n2_v = $&n2_start"
    echo "write0_after_write_ns = $&write_ns"
    echo "write0_after_write_n1_high_v = $&high"
  end
  let case = case + 1
end

* trip point of the MN2/MP2 inverter, N2 equal to N1 with RWL at VDD
alterparam rwl0=$&rail
reset
alter Gf gain=1k
dc Vf -0.05 $&rail 1m
meas dc trip when v(xbit.n2)=v(f)
echo "trip_n1_v = $&trip"
.endc
.end
