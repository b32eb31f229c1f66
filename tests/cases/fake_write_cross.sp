* stand-in lcsram16x16_cross for the write bench: after the write strobe
* WWL15 rises td_wwl later, WR td_wr later and RWL15 td_rwl later, and N2 of
* cell (15,15) reaches the written value td_n2 after WWL15; lost=1 leaves
* the value that the access left at the check, and dip lowers WWL15 while
* RWL15 is high; dead=1 keeps WWL15 and the cell still (the test gives
* every one of these). With start 2 the access is a write of the other
* value from ta to te with the same delays, which always succeeds.
.param old={1 - value} new={lost || dead ? old : value} high={(1 - dead) * vdd}
.param pre={start == 2} stored={start == 2 ? value : 1 - value}
.param pre_at={pre ? ta + td_wwl + td_n2 : 1p} pre_end={pre ? te : 2p}
.subckt fake_bit VSS
R1 n1 VSS 1G
R2 n2 VSS 1G
.ends
.subckt fake_write_bit VSS
* N1 and N2 hold the old value until the write, then the new one, each
* behind 1 ohm, so that the bench's .ic does not meet a source head on
R1 n1 s1 1
R2 n2 s2 1
Vn1 s1 VSS PWL(0 {stored * vcc} {pre_at} {stored * vcc} {pre_at + 0.1p} {old * vcc}
+ {tw + td_wwl + td_n2} {old * vcc} {tw + td_wwl + td_n2 + 0.1p} {new * vcc})
Vn2 s2 VSS PWL(0 {(1 - stored) * vcc} {pre_at} {(1 - stored) * vcc} {pre_at + 0.1p} {(1 - old) * (pre ? vdd : vcc)}
+ {pre_end} {(1 - old) * (pre ? vdd : vcc)} {pre_end + 1p} {(1 - old) * vcc}
+ {tw + td_wwl + td_n2} {(1 - old) * vcc}
+ {tw + td_wwl + td_n2 + 0.1p} {(1 - new) * vdd} {tf} {(1 - new) * vdd} {tf + 1p} {(1 - new) * vcc})
.ends
.subckt lcsram16x16_cross RWL_IN0 RWL_IN1 RWL_IN2 RWL_IN3 RWL_IN4 RWL_IN5 RWL_IN6 RWL_IN7 RWL_IN8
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
Xbit_r15_c15 VSS fake_write_bit
Vwwl wwl15 wwl_pre PWL(0 0 {tw + td_wwl - edge / 2} 0 {tw + td_wwl + edge / 2} {high} {tw + td_rwl + 0.1n} {high}
+ {tw + td_rwl + 0.1n + 1p} {high - dip} {tf} {high - dip} {tf + edge} 0)
Vwr wr wr_pre PWL(0 0 {tw + td_wr - edge / 2} 0 {tw + td_wr + edge / 2} {vdd} {tf} {vdd} {tf + edge} 0)
Vrwl rwl15 rwl_pre PWL(0 {vcc} {tw + td_rwl - edge / 2} {vcc} {tw + td_rwl + edge / 2} {vdd} {tf} {vdd} {tf + edge} {vcc})
* the access write of a start-2 case, in series with the write's sources
Vwwl_pre wwl_pre VSS PWL(0 0 {ta + td_wwl - edge / 2} 0 {ta + td_wwl + edge / 2} {pre * vdd} {te} {pre * vdd} {te + edge} 0)
Vwr_pre wr_pre VSS PWL(0 0 {ta + td_wr - edge / 2} 0 {ta + td_wr + edge / 2} {pre * vdd} {te} {pre * vdd} {te + edge} 0)
Vrwl_pre rwl_pre VSS PWL(0 0 {ta + td_rwl - edge / 2} 0 {ta + td_rwl + edge / 2} {pre * (vdd - vcc)} {te} {pre * (vdd - vcc)}
+ {te + edge} 0)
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
Rout15 DOUT15 VSS 1G
Rvcc VCC VSS 1G
.ends
