* stand-in lcsram_bit whose stored 1 lasts until 20 us: N1 falls from 1.32 V and N2 rises from 0 over 20 to 20.02 us
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS PWL(0 1.32 20u 1.32 20.02u 0)
Vn2 n2 VSS PWL(0 0 20u 0 20.02u 1.32)
.ends
