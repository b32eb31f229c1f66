* stand-in lcsram_bit: a latch of ideal sources supplied from RWL, and resistors
* that draw a known power from the pins; a stored 0 (N1 low) draws through r0,
* a stored 1 (N2 low) through r1
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Ba a VSS V = V(RWL) * min(1, max(0, (0.6 - V(n1) / V(RWL)) / 0.2))
Ra a n2 1k
Bb b VSS V = V(RWL) * min(1, max(0, (0.6 - V(n2) / V(RWL)) / 0.2))
Rb b n1 1k
R0 RWL n1 {r0}
R1 RWL n2 {r1}
Rwbl WBL VSS 1G
Rvdd VDD VSS 14.4G
Rrbl RBL VCC 8.1G
.ends
