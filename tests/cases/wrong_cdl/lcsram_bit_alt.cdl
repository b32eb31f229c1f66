* lcsram_bit_alt
* read device cut to 0.15 um against the drawn 0.60 um
.subckt lcsram_bit_alt WBL WWL RBL RWL VCC VDD VSS
MMP1 N1 N2 RWL VDD sg13_lv_pmos w=1.500u l=0.130u ng=1
MMN1 N1 N2 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
MMP2 N2 N1 RWL VDD sg13_lv_pmos w=1.500u l=0.130u ng=1
MMN2 N2 N1 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
MMW WBL WWL N1 VSS sg13_lv_nmos w=0.500u l=0.500u ng=1
MMR RBL N1 VCC VSS sg13_lv_nmos w=0.150u l=0.130u ng=1
.ends lcsram_bit_alt
