* stand-in lcsram_bit holding a 1 whose N1 dips by the fraction dip of its
* level while RBL is low, and which flips once RBL has been low for flip_us
* microseconds in all (acc counts 1 V a microsecond)
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Bacc 0 acc I = V(RBL) < 0.75 ? 1u : 0
Cacc acc 0 1p
Racc acc 0 1T
Bn1 n1 VSS V = V(acc) < {flip_us} ? V(RWL) * (1 - {dip} * (V(VDD) - V(RBL)) / (V(VDD) - V(VCC))) : 0
Bn2 n2 VSS V = V(acc) < {flip_us} ? 0 : V(RWL)
.ends
