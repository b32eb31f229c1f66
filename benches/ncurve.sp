* ncurve: N-curve at N1 of lcsram_bit with WWL at VDD and WBL at the written value

* rwl0 is VCC while the write device alone works on N1 (write_*), and VDD
* once RWL has risen to finish the flip (flip_*)
.param value=1 rwl0={vcc}

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}
Vwwl WWL 0 {vdd}
Vwbl WBL 0 {value * vdd}
Vrwl RWL 0 {rwl0}
Vn1 xbit.n1 0 0

.control
let rail = 0
let low = 0
let top = 0
let switch = 0
let held = 0
let margin = 0
let current = 0
let trip_mv = 0
let trip_ua = 0

op
let rail = v(vdd)
let low = v(vreg)
let top = rail - 5m
let near = 0

* i(vn1) is the current that the cell drives out of N1 into the sweep. The
* level that the write holds N1 at is the falling crossing nearest the old
* value: the first for a written 1, the last for a written 0. The probe is
* forced past the written rail, where every device on N1 has no voltage
* across it, so a write that takes N1 all the way crosses there. The trip
* current is the weakest push toward the written value between the old value
* and the switching point, negative where the latch holds N1 back. The
* search reaches half a sweep step past the switching point, because meas
* leaves out a point that lies exactly on its bound.

* RWL at VCC: a written 1, with the switching point (N2 equal to N1)
alterparam rwl0=$&low
alterparam value=1
reset
dc Vn1 0 $&rail 1m
meas dc write_switch when v(xbit.n2)=v(xbit.n1)
let switch = write_switch
let near = switch + 0.5m
let probe = i(vn1) * (v(xbit.n1) lt top) - (v(xbit.n1) ge top)
meas dc write_held1 when probe=0 fall=1
meas dc write_push1 min i(vn1) from=0 to=$&near
let held = write_held1
let trip_mv = 1000 * (held - switch)
let trip_ua = 1e6 * write_push1
echo "write_switch_v = $&switch"
echo "write1_level_v = $&held"
echo "write1_trip_mv = $&trip_mv"
echo "write1_trip_ua = $&trip_ua"

* RWL at VCC: a written 0
alterparam value=0
reset
dc Vn1 0 $&rail 1m
let probe = i(vn1) * (v(xbit.n1) gt 5m) + (v(xbit.n1) le 5m)
meas dc write_held0 when probe=0 fall=last
let push = -i(vn1)
let near = switch - 0.5m
meas dc write_push0 min push from=$&near to=$&top
let held = write_held0
let margin = 1000 * (switch - held)
let current = 1e6 * write_push0
echo "write0_level_v = $&held"
echo "write0_trip_mv = $&margin"
echo "write0_trip_ua = $&current"

* the written value with the smaller margin sets both figures
if margin lt trip_mv
  let trip_mv = margin
  let trip_ua = current
end
echo "write_trip_mv = $&trip_mv"
echo "write_trip_ua = $&trip_ua"

* RWL at VDD: a written 1 again. A written 0 is settled while RWL is still
* at VCC, but a written 1 relies on the rise of RWL once an access has left
* N2 high, and only trips here if MN1 cannot hold N1 down.
alterparam rwl0=$&rail
alterparam value=1
reset
dc Vn1 0 $&rail 1m
meas dc flip_switch when v(xbit.n2)=v(xbit.n1)
let switch = flip_switch
let near = switch + 0.5m
let probe = i(vn1) * (v(xbit.n1) lt top) - (v(xbit.n1) ge top)
meas dc flip_held1 when probe=0 fall=1
meas dc flip_push1 min i(vn1) from=0 to=$&near
let held = flip_held1
let trip_mv = 1000 * (held - switch)
let trip_ua = 1e6 * flip_push1
echo "flip_switch_v = $&switch"
echo "flip1_level_v = $&held"
echo "flip1_trip_mv = $&trip_mv"
echo "flip1_trip_ua = $&trip_ua"
.endc
.end
