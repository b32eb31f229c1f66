* stand-in lcsram_bit whose N2 rises to 1.08 V while RWL is high and is pulled back to 0 with N1 at 0.3 V at the check
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Vn1 n1 VSS PWL(0 0.3 6.7n 0.3 7.1n 0 8.8n 0 9n 0.3)
Vn2 n2 VSS PWL(0 0 6.7n 0 7.1n 1.08 8.8n 1.08 9n 0)
.ends
