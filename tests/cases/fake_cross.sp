* stand-in lcsram16x16_cross: DOUT15 rises td after the read edge, N1 of the
* read cell td_n1 after it, and idle loads of {load} A from VDD and {sink} A into VCC
* while RWL_IN15 is high
.subckt fake_bit VSS
R1 n1 VSS 1G
R2 n2 VSS 1G
.ends
.subckt fake_read_bit IN VSS
R1 IN n1 1
R2 n2 VSS 1G
.ends
.subckt lcsram16x16_cross_full RWL_IN0 RWL_IN1 RWL_IN2 RWL_IN3 RWL_IN4 RWL_IN5 RWL_IN6 RWL_IN7 RWL_IN8
+ RWL_IN9 RWL_IN10 RWL_IN11 RWL_IN12 RWL_IN13 RWL_IN14 RWL_IN15 WWL_IN0 WWL_IN1 WWL_IN2 WWL_IN3
+ WWL_IN4 WWL_IN5 WWL_IN6 WWL_IN7 WWL_IN8 WWL_IN9 WWL_IN10 WWL_IN11 WWL_IN12 WWL_IN13 WWL_IN14
+ WWL_IN15 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0
+ DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 WEN
+ PCHN VCC VDD VSS
Xbit_r15_c0 VSS fake_bit
Xbit_r15_c1 VSS fake_bit
Xbit_r15_c2 VSS fake_bit
Xbit_r15_c3 VSS fake_bit
Xbit_r15_c4 VSS fake_bit
Xbit_r15_c5 VSS fake_bit
Xbit_r15_c6 VSS fake_bit
Xbit_r15_c7 VSS fake_bit
Xbit_r15_c8 VSS fake_bit
Xbit_r15_c9 VSS fake_bit
Xbit_r15_c10 VSS fake_bit
Xbit_r15_c11 VSS fake_bit
Xbit_r15_c12 VSS fake_bit
Xbit_r15_c13 VSS fake_bit
Xbit_r15_c14 VSS fake_bit
Xbit_r15_c15 n1 VSS fake_read_bit
Xbit_r0_c15 VSS fake_bit
Xbit_r1_c15 VSS fake_bit
Xbit_r2_c15 VSS fake_bit
Xbit_r3_c15 VSS fake_bit
Xbit_r4_c15 VSS fake_bit
Xbit_r5_c15 VSS fake_bit
Xbit_r6_c15 VSS fake_bit
Xbit_r7_c15 VSS fake_bit
Xbit_r8_c15 VSS fake_bit
Xbit_r9_c15 VSS fake_bit
Xbit_r10_c15 VSS fake_bit
Xbit_r11_c15 VSS fake_bit
Xbit_r12_c15 VSS fake_bit
Xbit_r13_c15 VSS fake_bit
Xbit_r14_c15 VSS fake_bit
Rrbl RBL15 VDD 1k
* DOUT15 and N1 of the read cell rise at fixed times after the bench's read
* edge, because ngspice's KLU solver takes no transmission line
Vout DOUT15 VSS PWL(0 0 {read + td} 0 {read + td + edge} {vdd})
Vn1 n1 VSS PWL(0 {vcc} {read + td_n1} {vcc} {read + td_n1 + edge} {vdd})
* the outputs of the other columns, which KLU will not leave floating
Rout0 DOUT0 VSS 1G
Rout1 DOUT1 VSS 1G
Rout2 DOUT2 VSS 1G
Rout3 DOUT3 VSS 1G
Rout4 DOUT4 VSS 1G
Rout5 DOUT5 VSS 1G
Rout6 DOUT6 VSS 1G
Rout7 DOUT7 VSS 1G
Rout8 DOUT8 VSS 1G
Rout9 DOUT9 VSS 1G
Rout10 DOUT10 VSS 1G
Rout11 DOUT11 VSS 1G
Rout12 DOUT12 VSS 1G
Rout13 DOUT13 VSS 1G
Rout14 DOUT14 VSS 1G
Bload VDD VSS I = V(RWL_IN15) > 0.5 * V(VDD) ? {load} : 0
Bsink VSS VCC I = V(RWL_IN15) > 0.5 * V(VDD) ? {sink} : 0
.ends
