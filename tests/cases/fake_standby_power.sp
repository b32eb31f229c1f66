* stand-in periphery cells and lcsram_bit for the standby power bench;
* column_flip=1 turns every cell of the bench's own three columns to a 1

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
