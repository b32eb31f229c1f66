* stand-in lcsram_bit whose stored 1 is gone when it is read: N1 at 0, N2 at 1.32 V
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS 0
Vn2 n2 VSS 1.32
.ends
