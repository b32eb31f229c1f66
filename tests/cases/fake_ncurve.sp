* stand-in lcsram_bit: N2 is a steep inverter of N1 that switches at half of
* V(RWL), and N1 sits behind 10 kohm on the level that the write holds it at:
* hi or lo for WBL high or low with RWL at VCC, flip_hi for WBL high with RWL
* at VDD
.subckt lcsram_bit WBL WWL RBL RWL VCC VDD VSS
Bn2 n2 VSS V = V(RWL) * min(1, max(0, (0.5 - V(n1) / V(RWL)) / 0.002 + 0.5))
Bt target VSS V = V(WBL) > 0.5 * V(VDD) ? (V(RWL) > 0.6 ? {flip_hi} : {hi}) : {lo}
Rt target n1 10k
.ends
