* stand-in lcsram_bit whose N2 falls from 0.3 V to 0 between 5.1 and 5.5 ns while N1 rises
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS PWL(0 0 5.1n 0 5.5n 1.08)
Vn2 n2 VSS PWL(0 0.3 5.1n 0.3 5.5n 0)
.ends
