* leak_parts: device currents of lcsram_bit storing 0 at VCC, RBL floating
* Devices carry their schematic names, so this deck runs with --schematic only.

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vwwl WWL 0 0
Vwbl WBL 0 {vcc}
Vrwl RWL 0 {vcc}
.nodeset v(xbit.n1)=0 v(xbit.n2)={vcc}

.control
op
let mw_pa = 1e12 * abs(@n.xbit.xmw.nsg13_lv_nmos[ids])
let mp1_pa = 1e12 * abs(@n.xbit.xmp1.nsg13_lv_pmos[ids])
let mp2_pa = 1e12 * abs(@n.xbit.xmp2.nsg13_lv_pmos[ids])
let mn2_pa = 1e12 * abs(@n.xbit.xmn2.nsg13_lv_nmos[ids])
let held = v(xbit.n1) lt v(xbit.n2)
echo "held_0 = $&held"
echo "mw_pa = $&mw_pa"
echo "mp1_pa = $&mp1_pa"
echo "mp2_pa = $&mp2_pa"
echo "mn2_pa = $&mn2_pa"
.endc
.end
