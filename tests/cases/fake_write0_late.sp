* stand-in lcsram_bit whose N2 reaches 90 % of 1.08 V only at 9 ns, after RWL falls at 8.7 ns
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS PWL(0 0.3 6.7n 0.3 7.1n 0)
Vn2 n2 VSS PWL(0 0 6.7n 0 9n 0.972 9.2n 1.08)
.ends
