* stand-in lcsram_bit of two steep inverters supplied from RWL, which switch at
* fixed input levels A_TRIP (N1 to N2) and B_TRIP (N2 to N1), 10 mV wide
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Ba a VSS V = V(RWL) * min(1, max(0, ({a_trip} + 0.005 - V(n1)) / 0.01))
Ra a n2 1k
Bb b VSS V = V(RWL) * min(1, max(0, ({b_trip} + 0.005 - V(n2)) / 0.01))
Rb b n1 1k
.ends
