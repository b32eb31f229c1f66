* write_plain: the write bench's case 8 built a second way, for the test write-mixed-plain

* Row 15 of the cross slice holds 0x8000 (bit 15 is the far cell), is
* written 0x7FFF from 1 to 5 ns and 0x8000 from 7 to 11 ns, each DIN pin from
* its own source, and the far cell is timed from WWL15 at half swing to its
* N2 under 10 % of VDD with plain .meas lines, at 20 ps steps as the write
* bench takes. The levels are those of 1.08 V.
Xdut IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE RIN IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE WIN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6
+ DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 WEN PCHN VCC VDD VSS lcsram16x16_cross
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vidle IDLE 0 0
Vrin RIN 0 0
* RBL precharged throughout
Vpchn PCHN 0 0
* the two write strobes, 1 to 5 ns and 7 to 11 ns
Vwin WIN 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0)
Vwen WEN 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0)
* DIN0 to DIN14 high for the first write, from 0.5 to 5.5 ns; DIN15 high for
* the second, from 6.5 to 11.5 ns
Vd0 DIN0 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd1 DIN1 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd2 DIN2 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd3 DIN3 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd4 DIN4 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd5 DIN5 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd6 DIN6 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd7 DIN7 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd8 DIN8 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd9 DIN9 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd10 DIN10 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd11 DIN11 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd12 DIN12 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd13 DIN13 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd14 DIN14 0 PWL(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
Vd15 DIN15 0 PWL(0 0 6.5n 0 6.55n {vdd} 11.5n {vdd} 11.55n 0)
* 0x8000 in row 15; column 15 holds 1 in every row
.ic v(xdut.xbit_r15_c0.n1)=0 v(xdut.xbit_r15_c0.n2)={vcc} v(xdut.xbit_r15_c1.n1)=0 v(xdut.xbit_r15_c1.n2)={vcc}
+ v(xdut.xbit_r15_c2.n1)=0 v(xdut.xbit_r15_c2.n2)={vcc} v(xdut.xbit_r15_c3.n1)=0 v(xdut.xbit_r15_c3.n2)={vcc}
+ v(xdut.xbit_r15_c4.n1)=0 v(xdut.xbit_r15_c4.n2)={vcc} v(xdut.xbit_r15_c5.n1)=0 v(xdut.xbit_r15_c5.n2)={vcc}
+ v(xdut.xbit_r15_c6.n1)=0 v(xdut.xbit_r15_c6.n2)={vcc} v(xdut.xbit_r15_c7.n1)=0 v(xdut.xbit_r15_c7.n2)={vcc}
+ v(xdut.xbit_r15_c8.n1)=0 v(xdut.xbit_r15_c8.n2)={vcc} v(xdut.xbit_r15_c9.n1)=0 v(xdut.xbit_r15_c9.n2)={vcc}
+ v(xdut.xbit_r15_c10.n1)=0 v(xdut.xbit_r15_c10.n2)={vcc} v(xdut.xbit_r15_c11.n1)=0 v(xdut.xbit_r15_c11.n2)={vcc}
+ v(xdut.xbit_r15_c12.n1)=0 v(xdut.xbit_r15_c12.n2)={vcc} v(xdut.xbit_r15_c13.n1)=0 v(xdut.xbit_r15_c13.n2)={vcc}
+ v(xdut.xbit_r15_c14.n1)=0 v(xdut.xbit_r15_c14.n2)={vcc} v(xdut.xbit_r0_c15.n1)={vcc} v(xdut.xbit_r0_c15.n2)=0
+ v(xdut.xbit_r1_c15.n1)={vcc} v(xdut.xbit_r1_c15.n2)=0 v(xdut.xbit_r2_c15.n1)={vcc} v(xdut.xbit_r2_c15.n2)=0
+ v(xdut.xbit_r3_c15.n1)={vcc} v(xdut.xbit_r3_c15.n2)=0 v(xdut.xbit_r4_c15.n1)={vcc} v(xdut.xbit_r4_c15.n2)=0
+ v(xdut.xbit_r5_c15.n1)={vcc} v(xdut.xbit_r5_c15.n2)=0 v(xdut.xbit_r6_c15.n1)={vcc} v(xdut.xbit_r6_c15.n2)=0
+ v(xdut.xbit_r7_c15.n1)={vcc} v(xdut.xbit_r7_c15.n2)=0 v(xdut.xbit_r8_c15.n1)={vcc} v(xdut.xbit_r8_c15.n2)=0
+ v(xdut.xbit_r9_c15.n1)={vcc} v(xdut.xbit_r9_c15.n2)=0 v(xdut.xbit_r10_c15.n1)={vcc} v(xdut.xbit_r10_c15.n2)=0
+ v(xdut.xbit_r11_c15.n1)={vcc} v(xdut.xbit_r11_c15.n2)=0 v(xdut.xbit_r12_c15.n1)={vcc} v(xdut.xbit_r12_c15.n2)=0
+ v(xdut.xbit_r13_c15.n1)={vcc} v(xdut.xbit_r13_c15.n2)=0 v(xdut.xbit_r14_c15.n1)={vcc} v(xdut.xbit_r14_c15.n2)=0
+ v(xdut.xbit_r15_c15.n1)={vcc} v(xdut.xbit_r15_c15.n2)=0
.include slice_standby.sp
.options klu
.control
tran 5p 13.1n 0 20p
meas tran wwl_at when v(xdut.wwl15)=0.54 rise=1 from=7n
meas tran n2_at when v(xdut.xbit_r15_c15.n2)=0.108 fall=1 from=7n
meas tran n1_end find v(xdut.xbit_r15_c15.n1) at=13n
meas tran n2_end find v(xdut.xbit_r15_c15.n2) at=13n
let plain_ns = 1e9 * (n2_at - wwl_at)
echo "plain_ns = $&plain_ns"
echo "plain_n1_end_v = $&n1_end"
echo "plain_n2_end_v = $&n2_end"
.endc
.end
