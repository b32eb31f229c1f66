* stand-in lcsram_bit whose N2 falls from 0.3 V to 0 between 6.2 and 6.6 ns while N1 rises
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS PWL(0 0 6.2n 0 6.6n 1.08)
Vn2 n2 VSS PWL(0 0.3 6.2n 0.3 6.6n 0)
.ends
