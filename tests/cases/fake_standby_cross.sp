* stand-in lcsram16x16_cross and periphery for the standby bench: the
* checkerboard of row 15 and column 15 at VCC, then woken to full supply at
* wake_at; the cell of column 15 in lost_row flips at 1 us, the cell in
* dip_row is held at only dip volts, and DOUT of wrong_column reads wrong;
* column_flip=1 turns every cell of the bench's own three columns to a 1
.param wake_at=2.005u
.subckt fake_cell VSS stored=1 lost=0 dipped=0
.param final={stored + lost - 2 * stored * lost}
.param high={dipped ? dip : vcc}
V1 d1 VSS PWL(0 {stored * vcc} 1u {stored * vcc} {1u + 1n} {final * high} {wake_at} {final * high}
+ {wake_at + 1n} {final * vdd})
V2 d2 VSS PWL(0 {(1 - stored) * vcc} 1u {(1 - stored) * vcc} {1u + 1n} {(1 - final) * high}
+ {wake_at} {(1 - final) * high} {wake_at + 1n} {(1 - final) * vdd})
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
Xbit_r15_c0 VSS fake_cell stored=1
Xbit_r15_c1 VSS fake_cell stored=0
Xbit_r15_c2 VSS fake_cell stored=1
Xbit_r15_c3 VSS fake_cell stored=0
Xbit_r15_c4 VSS fake_cell stored=1
Xbit_r15_c5 VSS fake_cell stored=0
Xbit_r15_c6 VSS fake_cell stored=1
Xbit_r15_c7 VSS fake_cell stored=0
Xbit_r15_c8 VSS fake_cell stored=1
Xbit_r15_c9 VSS fake_cell stored=0
Xbit_r15_c10 VSS fake_cell stored=1
Xbit_r15_c11 VSS fake_cell stored=0
Xbit_r15_c12 VSS fake_cell stored=1
Xbit_r15_c13 VSS fake_cell stored=0
Xbit_r15_c14 VSS fake_cell stored=1
Xbit_r15_c15 VSS fake_cell stored=0
Xbit_r0_c15 VSS fake_cell stored=1 lost={lost_row == 0} dipped={dip_row == 0}
Xbit_r1_c15 VSS fake_cell stored=0 lost={lost_row == 1} dipped={dip_row == 1}
Xbit_r2_c15 VSS fake_cell stored=1 lost={lost_row == 2} dipped={dip_row == 2}
Xbit_r3_c15 VSS fake_cell stored=0 lost={lost_row == 3} dipped={dip_row == 3}
Xbit_r4_c15 VSS fake_cell stored=1 lost={lost_row == 4} dipped={dip_row == 4}
Xbit_r5_c15 VSS fake_cell stored=0 lost={lost_row == 5} dipped={dip_row == 5}
Xbit_r6_c15 VSS fake_cell stored=1 lost={lost_row == 6} dipped={dip_row == 6}
Xbit_r7_c15 VSS fake_cell stored=0 lost={lost_row == 7} dipped={dip_row == 7}
Xbit_r8_c15 VSS fake_cell stored=1 lost={lost_row == 8} dipped={dip_row == 8}
Xbit_r9_c15 VSS fake_cell stored=0 lost={lost_row == 9} dipped={dip_row == 9}
Xbit_r10_c15 VSS fake_cell stored=1 lost={lost_row == 10} dipped={dip_row == 10}
Xbit_r11_c15 VSS fake_cell stored=0 lost={lost_row == 11} dipped={dip_row == 11}
Xbit_r12_c15 VSS fake_cell stored=1 lost={lost_row == 12} dipped={dip_row == 12}
Xbit_r13_c15 VSS fake_cell stored=0 lost={lost_row == 13} dipped={dip_row == 13}
Xbit_r14_c15 VSS fake_cell stored=1 lost={lost_row == 14} dipped={dip_row == 14}
Vout0 DOUT0 VSS {vdd * (1 - (wrong_column == 0))}
Vout1 DOUT1 VSS {vdd * (wrong_column == 1)}
Vout2 DOUT2 VSS {vdd * (1 - (wrong_column == 2))}
Vout3 DOUT3 VSS {vdd * (wrong_column == 3)}
Vout4 DOUT4 VSS {vdd * (1 - (wrong_column == 4))}
Vout5 DOUT5 VSS {vdd * (wrong_column == 5)}
Vout6 DOUT6 VSS {vdd * (1 - (wrong_column == 6))}
Vout7 DOUT7 VSS {vdd * (wrong_column == 7)}
Vout8 DOUT8 VSS {vdd * (1 - (wrong_column == 8))}
Vout9 DOUT9 VSS {vdd * (wrong_column == 9)}
Vout10 DOUT10 VSS {vdd * (1 - (wrong_column == 10))}
Vout11 DOUT11 VSS {vdd * (wrong_column == 11)}
Vout12 DOUT12 VSS {vdd * (1 - (wrong_column == 12))}
Vout13 DOUT13 VSS {vdd * (wrong_column == 13)}
Vout14 DOUT14 VSS {vdd * (1 - (wrong_column == 14))}
Vout15 DOUT15 VSS {vdd * (wrong_column == 15)}
Rrwl rwl15 VCC 1
.ends

* drivers and cells of fixed leakage, in pW: the RWL driver 1200 from VDD
* and 30 sunk by VCC, the WWL driver 600, the write delay 120, the WBL
* driver 60 from VDD and 30 from VCC, the precharge 12, the sense inverter
* 120 and 12 more at its input; each cell 300 at RWL, 30 at WBL, 120 at RBL,
* 12 at VDD and 30 at VCC, 492 in all
.subckt rwl_driver RWL_IN WR WWL RWL VCC VDD VSS
Rout RWL VCC 1
Rleak VDD VSS 1.2G
Isink VSS VCC 0.1n
Rin1 RWL_IN VSS 1G
Rin2 WR VSS 1G
Rin3 WWL VSS 1G
.ends
.subckt wwl_driver WWL_IN WWL VDD VSS
Rout WWL VSS 1
Rleak VDD VSS 2.4G
Rin WWL_IN VSS 1G
.ends
.subckt write_delay WEN WR VDD VSS
Rout WR VSS 1
Rleak VDD VSS 12G
Rin WEN VSS 1G
.ends
.subckt wbl_driver DIN WEN WBL VCC VDD VSS
Rout WBL VCC 1
Rleak VDD VSS 24G
Rclamp VCC VSS 3G
Rin1 DIN VSS 1G
Rin2 WEN VSS 1G
.ends
.subckt rbl_precharge RBL PCHN VDD VSS
Rout RBL VDD 1
Rleak VDD VSS 120G
Rin PCHN VSS 1G
.ends
.subckt sense_inverter RBL DOUT VDD VSS
Rout DOUT VSS 1
Rleak VDD VSS 12G
Rin RBL VSS 120G
.ends
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Rrwl RWL VSS 300Meg
Rwbl WBL VSS 3G
Rrbl RBL VSS 12G
Rvdd VDD VSS 120G
Rvcc VCC VSS 3G
Rwwl WWL VSS 1G
* the nodes keep what the bench's .ic gives them, unless column_flip pulls
* every cell to a stored 1 within a few nanoseconds
R1 n1 VSS 1G
R2 n2 VSS 1G
C1 n1 VSS 1p
C2 n2 VSS 1p
B1 VSS n1 I = {column_flip} * 1m * ({vcc} - V(n1))
B2 n2 VSS I = {column_flip} * 1m * V(n2)
.ends
