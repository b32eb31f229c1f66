* stand-in lcsram_bit of two piecewise-linear inverters supplied from RWL, each
* falling from the supply to 0 as its input goes from LOW to HIGH times the supply
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Ba a VSS V = V(RWL) * min(1, max(0, ({a_high} - V(n1) / V(RWL)) / ({a_high} - {a_low})))
Ra a n2 1k
Bb b VSS V = V(RWL) * min(1, max(0, ({b_high} - V(n2) / V(RWL)) / ({b_high} - {b_low})))
Rb b n1 1k
.ends
