* stand-in lcsram_bit that keeps its stored 1: N1 at 1.32 V, N2 at 0
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS 1.32
Vn2 n2 VSS 0
.ends
