* stand-in lcsram_bit whose N2 rises from 0 to 1.08 V between 6.7 and 7.1 ns while N1 falls from 0.3 V
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS PWL(0 0.3 6.7n 0.3 7.1n 0)
Vn2 n2 VSS PWL(0 0 6.7n 0 7.1n 1.08)
.ends
