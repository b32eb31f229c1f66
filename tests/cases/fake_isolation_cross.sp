* stand-in lcsram16x16_cross for the isolation bench: DOUT gives the word
* of the first read until 3 us and the bench's start value after it, and the
* cells of column 15 hold start and are woken to full supply at 5.0165 us.
* In the case whose start is faulty_start, DOUT4 of read wrong_read (1 or 2)
* is wrong and the cell in disturbed_row is flipped. WWL15 dips to wwl_low
* over the last nanosecond of the first write.
.subckt fake_bit VSS
R1 n1 VSS 1G
R2 n2 VSS 1G
.ends
.subckt fake_column_bit VSS flipped=0
.param final={start + flipped - 2 * start * flipped}
V1 d1 VSS PWL(0 {start * vcc} 5.0165u {start * vcc} 5.0175u {final * vdd})
V2 d2 VSS PWL(0 {(1 - start) * vcc} 5.0165u {(1 - start) * vcc} 5.0175u {(1 - final) * vdd})
* KLU takes no .ic on a node that a source drives
R1 d1 n1 1
R2 d2 n2 1
.ends
.subckt lcsram16x16_cross RWL_IN0 RWL_IN1 RWL_IN2 RWL_IN3 RWL_IN4 RWL_IN5 RWL_IN6 RWL_IN7 RWL_IN8
+ RWL_IN9 RWL_IN10 RWL_IN11 RWL_IN12 RWL_IN13 RWL_IN14 RWL_IN15 WWL_IN0 WWL_IN1 WWL_IN2 WWL_IN3
+ WWL_IN4 WWL_IN5 WWL_IN6 WWL_IN7 WWL_IN8 WWL_IN9 WWL_IN10 WWL_IN11 WWL_IN12 WWL_IN13 WWL_IN14
+ WWL_IN15 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14
+ DOUT15 WEN PCHN VCC VDD VSS
.param first_wrong={wrong_read == 1 && start == faulty_start}
.param second_wrong={wrong_read == 2 && start == faulty_start}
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
Xbit_r15_c15 VSS fake_bit
Xbit_r0_c15 VSS fake_column_bit flipped={disturbed_row == 0 && start == faulty_start}
Xbit_r1_c15 VSS fake_column_bit flipped={disturbed_row == 1 && start == faulty_start}
Xbit_r2_c15 VSS fake_column_bit flipped={disturbed_row == 2 && start == faulty_start}
Xbit_r3_c15 VSS fake_column_bit flipped={disturbed_row == 3 && start == faulty_start}
Xbit_r4_c15 VSS fake_column_bit flipped={disturbed_row == 4 && start == faulty_start}
Xbit_r5_c15 VSS fake_column_bit flipped={disturbed_row == 5 && start == faulty_start}
Xbit_r6_c15 VSS fake_column_bit flipped={disturbed_row == 6 && start == faulty_start}
Xbit_r7_c15 VSS fake_column_bit flipped={disturbed_row == 7 && start == faulty_start}
Xbit_r8_c15 VSS fake_column_bit flipped={disturbed_row == 8 && start == faulty_start}
Xbit_r9_c15 VSS fake_column_bit flipped={disturbed_row == 9 && start == faulty_start}
Xbit_r10_c15 VSS fake_column_bit flipped={disturbed_row == 10 && start == faulty_start}
Xbit_r11_c15 VSS fake_column_bit flipped={disturbed_row == 11 && start == faulty_start}
Xbit_r12_c15 VSS fake_column_bit flipped={disturbed_row == 12 && start == faulty_start}
Xbit_r13_c15 VSS fake_column_bit flipped={disturbed_row == 13 && start == faulty_start}
Xbit_r14_c15 VSS fake_column_bit flipped={disturbed_row == 14 && start == faulty_start}
Vout0 DOUT0 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout1 DOUT1 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout2 DOUT2 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout3 DOUT3 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout4 DOUT4 VSS PWL(0 {vdd * abs(1 - start - first_wrong)} 3u {vdd * abs(1 - start - first_wrong)}
+ {3u + 1n} {vdd * abs(start - second_wrong)})
Vout5 DOUT5 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout6 DOUT6 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout7 DOUT7 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout8 DOUT8 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout9 DOUT9 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout10 DOUT10 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout11 DOUT11 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout12 DOUT12 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout13 DOUT13 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout14 DOUT14 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vout15 DOUT15 VSS PWL(0 {(1 - start) * vdd} 3u {(1 - start) * vdd} {3u + 1n} {start * vdd})
Vwwl WWL_DRIVEN VSS PWL(0 0 1n 0 {1n + 50p} {vdd} 4n {vdd} {4n + 50p} {wwl_low} 4.95n {wwl_low} 5n {vdd}
+ {5n + 50p} 0)
Rwwl WWL_DRIVEN wwl15 1
Rrbl rbl15 VSS 1G
.ends
