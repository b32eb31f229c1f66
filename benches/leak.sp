* leak: standby power into the pins of lcsram_bit, per stored value

.param stored=0

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}
Vwwl WWL 0 0
Vwbl WBL 0 {vcc}
Vrwl RWL 0 {vcc}
.nodeset v(xbit.n1)={stored * vcc} v(xbit.n2)={(1 - stored) * vcc}

.control
let stored = 0
let power = 0
let held = 0

* RBL precharged and WBL at its idle level
while stored lt 2
  alterparam stored=$&stored
  reset
  op
  let power = -(v(vdd) * i(vvdd) + v(vreg) * i(vreg) + v(rbl) * i(vrbl) + v(wwl) * i(vwwl) + v(wbl) * i(vwbl) + v(rwl) * i(vrwl))
  let power = 1e12 * power
  if stored eq 0
    let held = v(xbit.n1) lt v(xbit.n2)
    echo "held_0 = $&held"
    echo "cell_pw_0_pre = $&power"
  else
    let held = v(xbit.n1) gt v(xbit.n2)
    echo "held_1 = $&held"
    echo "cell_pw_1_pre = $&power"
  end
  let stored = stored + 1
end
.endc
.end
