* stand-in lcsram_bit whose N1 and N2 sit at N1_LEVEL and N2_LEVEL throughout
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS {n1_level}
Vn2 n2 VSS {n2_level}
.ends
