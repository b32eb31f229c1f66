* wake: RWL driver input to sense output, reading a 1 at the far end of row 15 and of RBL15

* The precharge is released at release, RWL_IN15 rises at read and falls
* width later, and a read with no DOUT edge gives the window end.
.param edge=50p release=1n read=1.5n width=3n window=5n

Xdut IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN
+ IDLE_IN IDLE_IN IDLE_IN RWL_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN
+ IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN
+ IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN IDLE_IN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14
+ DOUT15 IDLE_IN PCHN VCC VDD VSS lcsram16x16_cross_full
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
* VCC regulator with its rail resistance
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vidle IDLE_IN 0 0
Vpchn PCHN 0 PWL(0 0 {release} 0 {release + edge} {vdd})
Vin RWL_IN 0 PWL(0 0 {read} 0 {read + edge} {vdd} {read + width} {vdd} {read + width + edge} 0)

* row 15 holds 1 in every column, column 15 holds 0 in the other rows
.ic v(xdut.rbl15)={vdd} v(xdut.xbit_r15_c0.n1)={vcc} v(xdut.xbit_r15_c0.n2)=0
+ v(xdut.xbit_r15_c1.n1)={vcc} v(xdut.xbit_r15_c1.n2)=0 v(xdut.xbit_r15_c2.n1)={vcc}
+ v(xdut.xbit_r15_c2.n2)=0 v(xdut.xbit_r15_c3.n1)={vcc} v(xdut.xbit_r15_c3.n2)=0
+ v(xdut.xbit_r15_c4.n1)={vcc} v(xdut.xbit_r15_c4.n2)=0 v(xdut.xbit_r15_c5.n1)={vcc}
+ v(xdut.xbit_r15_c5.n2)=0 v(xdut.xbit_r15_c6.n1)={vcc} v(xdut.xbit_r15_c6.n2)=0
+ v(xdut.xbit_r15_c7.n1)={vcc} v(xdut.xbit_r15_c7.n2)=0 v(xdut.xbit_r15_c8.n1)={vcc}
+ v(xdut.xbit_r15_c8.n2)=0 v(xdut.xbit_r15_c9.n1)={vcc} v(xdut.xbit_r15_c9.n2)=0
+ v(xdut.xbit_r15_c10.n1)={vcc} v(xdut.xbit_r15_c10.n2)=0 v(xdut.xbit_r15_c11.n1)={vcc}
+ v(xdut.xbit_r15_c11.n2)=0 v(xdut.xbit_r15_c12.n1)={vcc} v(xdut.xbit_r15_c12.n2)=0
+ v(xdut.xbit_r15_c13.n1)={vcc} v(xdut.xbit_r15_c13.n2)=0 v(xdut.xbit_r15_c14.n1)={vcc}
+ v(xdut.xbit_r15_c14.n2)=0 v(xdut.xbit_r15_c15.n1)={vcc} v(xdut.xbit_r15_c15.n2)=0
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

* The times reach the control section as parameters, because an operating
* point of the slice alone takes several seconds.
.csparam at_read={read}
.csparam at_window={window}
.csparam supply={vdd}
.csparam regulator={vcc}

.include slice_standby.sp

* SPARSE factors the dense VDD, VSS and VCC rows of the extracted slice
* about 30 times slower than KLU, with the same figures.
.options klu

.control
let start = 0
let stop = 0
let fence = 0
let rail = 0
let half = 0
let middle = 0
let start = at_read
let stop = start + at_window
let rail = supply
let half = rail / 2
let middle = (regulator + rail) / 2
* 20 ps keeps the wake within 0.2 % of a 5 ps run (studies/step_study.sh)
tran 2p $&stop 0 20p

* The output is forced past half swing 0.1 ns before the window end, so the
* crossing always exists, and one within two of those fences (more than a
* time step) gives the window end for a dead read.
let fence = 0.1n
meas tran input_at when v(rwl_in)=$&half rise=1
let probe = v(dout15) * (time lt stop - fence) + rail * (time ge stop - fence)
meas tran output_at when probe=$&half rise=1 from=$&start
let output_at = (output_at lt stop - 2 * fence) * output_at + (output_at ge stop - 2 * fence) * stop
let wake = 1e9 * (output_at - input_at)
echo "wake_to_read_ns = $&wake"

* N1 of the read cell at half its swing, then the RBL part of the delay
let probe = v(xdut.xbit_r15_c15.n1) * (time lt stop - fence) + rail * (time ge stop - fence)
meas tran n1_at when probe=$&middle rise=1 from=$&start
let rbl = 1e9 * (output_at - n1_at)
echo "rbl_ns = $&rbl"

* Energy drawn from VDD and from the VCC regulator over the wake and the
* return. VCC mostly sinks the charge of RWL and RBL, and what it sinks is
* burnt in the regulator, so only what it delivers counts.
let vdd_power = -v(vdd) * i(vvdd)
let vcc_power = -v(vreg) * i(vreg)
let vcc_drawn = vcc_power * (vcc_power gt 0)
meas tran vdd_energy integ vdd_power from=$&start to=$&stop
meas tran vcc_energy integ vcc_drawn from=$&start to=$&stop
meas tran vcc_net integ vcc_power from=$&start to=$&stop
let energy = 1e15 * (vdd_energy + vcc_energy)
let from_vdd = 1e15 * vdd_energy
let into_vcc = -1e15 * vcc_net
echo "row_energy_fj = $&energy"
echo "row_energy_vdd_fj = $&from_vdd"
echo "vcc_sunk_fj = $&into_vcc"
.endc
.end
