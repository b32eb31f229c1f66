* rbl_hand: RBL fall of lcsram16x16_cross with the row awake, against C times swing over the read current

* row=1 holds RWL_IN15 high. A 1 S hold ties RBL15 to level until release,
* and sink pulls a constant current out of it.
.param row=1 level={vdd} release=1 sink=0
.param high={row ? vdd : vcc}

Xdut IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN
+ IDLE_IN IDLE_IN IDLE_IN RWL_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN
+ IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN
+ IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14
+ DOUT15 IDLE_IN PCHN VCC VDD VSS lcsram16x16_cross
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vidle IDLE_IN 0 0
Vpchn PCHN 0 {vdd}
Vin RWL_IN 0 {row * vdd}
Vmeter xdut.rbl15 HOLD 0
Bhold HOLD 0 I = (time < {release}) * (V(HOLD) - {level})
Isink xdut.rbl15 0 {sink}
Vsweep SWEEP 0 0
Rsweep SWEEP xdut.rbl0 1

* row 15 holds 1 in every column, at the level of its RWL, and column 15
* holds 0 in the other rows
.ic v(xdut.rbl15)={vdd} v(xdut.xbit_r15_c0.n1)={high} v(xdut.xbit_r15_c0.n2)=0
+ v(xdut.xbit_r15_c1.n1)={high} v(xdut.xbit_r15_c1.n2)=0 v(xdut.xbit_r15_c2.n1)={high}
+ v(xdut.xbit_r15_c2.n2)=0 v(xdut.xbit_r15_c3.n1)={high} v(xdut.xbit_r15_c3.n2)=0
+ v(xdut.xbit_r15_c4.n1)={high} v(xdut.xbit_r15_c4.n2)=0 v(xdut.xbit_r15_c5.n1)={high}
+ v(xdut.xbit_r15_c5.n2)=0 v(xdut.xbit_r15_c6.n1)={high} v(xdut.xbit_r15_c6.n2)=0
+ v(xdut.xbit_r15_c7.n1)={high} v(xdut.xbit_r15_c7.n2)=0 v(xdut.xbit_r15_c8.n1)={high}
+ v(xdut.xbit_r15_c8.n2)=0 v(xdut.xbit_r15_c9.n1)={high} v(xdut.xbit_r15_c9.n2)=0
+ v(xdut.xbit_r15_c10.n1)={high} v(xdut.xbit_r15_c10.n2)=0 v(xdut.xbit_r15_c11.n1)={high}
+ v(xdut.xbit_r15_c11.n2)=0 v(xdut.xbit_r15_c12.n1)={high} v(xdut.xbit_r15_c12.n2)=0
+ v(xdut.xbit_r15_c13.n1)={high} v(xdut.xbit_r15_c13.n2)=0 v(xdut.xbit_r15_c14.n1)={high}
+ v(xdut.xbit_r15_c14.n2)=0 v(xdut.xbit_r15_c15.n1)={high} v(xdut.xbit_r15_c15.n2)=0
+ v(xdut.xbit_r0_c15.n1)=0 v(xdut.xbit_r0_c15.n2)={vcc} v(xdut.xbit_r1_c15.n1)=0
+ v(xdut.xbit_r1_c15.n2)={vcc} v(xdut.xbit_r2_c15.n1)=0 v(xdut.xbit_r2_c15.n2)={vcc}
+ v(xdut.xbit_r3_c15.n1)=0 v(xdut.xbit_r3_c15.n2)={vcc} v(xdut.xbit_r4_c15.n1)=0
+ v(xdut.xbit_r4_c15.n2)={vcc} v(xdut.xbit_r5_c15.n1)=0 v(xdut.xbit_r5_c15.n2)={vcc}
+ v(xdut.xbit_r6_c15.n1)=0 v(xdut.xbit_r6_c15.n2)={vcc} v(xdut.xbit_r7_c15.n1)=0
+ v(xdut.xbit_r7_c15.n2)={vcc} v(xdut.xbit_r8_c15.n1)=0 v(xdut.xbit_r8_c15.n2)={vcc}
+ v(xdut.xbit_r9_c15.n1)=0 v(xdut.xbit_r9_c15.n2)={vcc} v(xdut.xbit_r10_c15.n1)=0
+ v(xdut.xbit_r10_c15.n2)={vcc} v(xdut.xbit_r11_c15.n1)=0 v(xdut.xbit_r11_c15.n2)={vcc}
+ v(xdut.xbit_r12_c15.n1)=0 v(xdut.xbit_r12_c15.n2)={vcc} v(xdut.xbit_r13_c15.n1)=0
+ v(xdut.xbit_r13_c15.n2)={vcc} v(xdut.xbit_r14_c15.n1)=0 v(xdut.xbit_r14_c15.n2)={vcc}

.nodeset v(xdut.rbl15)={vdd} v(xdut.xbit_r15_c0.n1)={high} v(xdut.xbit_r15_c0.n2)=0
+ v(xdut.xbit_r15_c1.n1)={high} v(xdut.xbit_r15_c1.n2)=0 v(xdut.xbit_r15_c2.n1)={high}
+ v(xdut.xbit_r15_c2.n2)=0 v(xdut.xbit_r15_c3.n1)={high} v(xdut.xbit_r15_c3.n2)=0
+ v(xdut.xbit_r15_c4.n1)={high} v(xdut.xbit_r15_c4.n2)=0 v(xdut.xbit_r15_c5.n1)={high}
+ v(xdut.xbit_r15_c5.n2)=0 v(xdut.xbit_r15_c6.n1)={high} v(xdut.xbit_r15_c6.n2)=0
+ v(xdut.xbit_r15_c7.n1)={high} v(xdut.xbit_r15_c7.n2)=0 v(xdut.xbit_r15_c8.n1)={high}
+ v(xdut.xbit_r15_c8.n2)=0 v(xdut.xbit_r15_c9.n1)={high} v(xdut.xbit_r15_c9.n2)=0
+ v(xdut.xbit_r15_c10.n1)={high} v(xdut.xbit_r15_c10.n2)=0 v(xdut.xbit_r15_c11.n1)={high}
+ v(xdut.xbit_r15_c11.n2)=0 v(xdut.xbit_r15_c12.n1)={high} v(xdut.xbit_r15_c12.n2)=0
+ v(xdut.xbit_r15_c13.n1)={high} v(xdut.xbit_r15_c13.n2)=0 v(xdut.xbit_r15_c14.n1)={high}
+ v(xdut.xbit_r15_c14.n2)=0 v(xdut.xbit_r15_c15.n1)={high} v(xdut.xbit_r15_c15.n2)=0
+ v(xdut.xbit_r0_c15.n1)=0 v(xdut.xbit_r0_c15.n2)={vcc} v(xdut.xbit_r1_c15.n1)=0
+ v(xdut.xbit_r1_c15.n2)={vcc} v(xdut.xbit_r2_c15.n1)=0 v(xdut.xbit_r2_c15.n2)={vcc}
+ v(xdut.xbit_r3_c15.n1)=0 v(xdut.xbit_r3_c15.n2)={vcc} v(xdut.xbit_r4_c15.n1)=0
+ v(xdut.xbit_r4_c15.n2)={vcc} v(xdut.xbit_r5_c15.n1)=0 v(xdut.xbit_r5_c15.n2)={vcc}
+ v(xdut.xbit_r6_c15.n1)=0 v(xdut.xbit_r6_c15.n2)={vcc} v(xdut.xbit_r7_c15.n1)=0
+ v(xdut.xbit_r7_c15.n2)={vcc} v(xdut.xbit_r8_c15.n1)=0 v(xdut.xbit_r8_c15.n2)={vcc}
+ v(xdut.xbit_r9_c15.n1)=0 v(xdut.xbit_r9_c15.n2)={vcc} v(xdut.xbit_r10_c15.n1)=0
+ v(xdut.xbit_r10_c15.n2)={vcc} v(xdut.xbit_r11_c15.n1)=0 v(xdut.xbit_r11_c15.n2)={vcc}
+ v(xdut.xbit_r12_c15.n1)=0 v(xdut.xbit_r12_c15.n2)={vcc} v(xdut.xbit_r13_c15.n1)=0
+ v(xdut.xbit_r13_c15.n2)={vcc} v(xdut.xbit_r14_c15.n1)=0 v(xdut.xbit_r14_c15.n2)={vcc}


* SPARSE factors the dense VDD, VSS and VCC rows of the extracted slice
* about 30 times slower than KLU, with the same figures.
.options klu

.control
let rail = 0
let trip = 0
let middle = 0
let read = 0
let simulated = 0
let cap = 0
let hand = 0

* sense trip on the empty column 0, RBL0 swept through 1 ohm
op
let rail = v(vdd)
dc Vsweep 0 $&rail 1m
meas dc sense_at when v(dout0)=v(xdut.rbl0)
let trip = sense_at
let middle = (rail + trip) / 2
echo "trip_v = $&trip"

* Read current with the row awake and RBL15 held at the middle of its swing.
* A plain operating point honours only nodesets, which gmin stepping drops,
* and could then find the read cell at 0, so the current is taken from a
* transient that starts from the stored values. The trapezoidal rule rings
* in the current through the 1 S hold, step by step about its true value,
* so it is averaged over a nanosecond.
alterparam level=$&middle
reset
tran 10p 1.5n 0 20p
meas tran held_current avg i(vmeter) from=0.5n to=1.5n
let read = -held_current
let read_ua = 1e6 * read
echo "read_ua = $&read_ua"

* the same row reading RBL15 from VDD down to the trip once it is released
alterparam level=$&rail
alterparam release=1n
reset
op
tran 2p 3n 0 10p
meas tran read_fall when v(xdut.rbl15)=$&trip fall=1
let simulated = 1e9 * (read_fall - 1n)
echo "rbl_fall_ns = $&simulated"

* RBL15 capacitance from VDD down to the trip, the row asleep
alterparam row=0
alterparam release=0
alterparam sink=10u
reset
op
tran 10p 4n 0 20p
meas tran fall_at when v(xdut.rbl15)=$&trip fall=1
let cap = 10u * fall_at / (rail - trip)
let cap_ff = 1e15 * cap
echo "rbl_cap_ff = $&cap_ff"

let hand = 1e9 * cap * (rail - trip) / read
echo "rbl_hand_ns = $&hand"
.endc
.end
