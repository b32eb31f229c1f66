* stand-in lcsram_bit whose N2 dips to 0 and is restored, with N1 back at 0 at the end
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS PWL(0 0 6.2n 0 6.6n 0.6 7n 0.6 7.4n 0)
Vn2 n2 VSS PWL(0 0.3 6.2n 0.3 6.6n 0 7n 0 7.4n 1.08)
.ends
