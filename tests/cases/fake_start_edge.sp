* stand-in lcsram_bit with N2 at 0.329 V, 29 mV above VCC, and N1 at 0
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS 0
Vn2 n2 VSS 0.329
.ends
