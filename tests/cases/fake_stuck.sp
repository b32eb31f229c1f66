* stand-in lcsram_bit that never flips: N1 stays at 0 and N2 at 0.3 V
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS 0
Vn2 n2 VSS 0.3
.ends
