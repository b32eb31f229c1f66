* leak: power into the pins of lcsram_bit per stored value, at VCC and with RWL at VDD

* full=1 raises RWL to VDD; floating=1 leaves RBL behind 1 Pohm, which
* carries at most 1.2 fA against the picowatts of the cell
.param stored=0 full=0 floating=0
.param rwl={full ? vdd : vcc}
.param rrbl={floating ? 1e15 : 1}

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl PRE 0 {vdd}
Rrbl PRE RBL {rrbl}
Vwwl WWL 0 0
Vwbl WBL 0 {vcc}
Vrwl RWL 0 {rwl}
.nodeset v(xbit.n1)={stored * rwl} v(xbit.n2)={(1 - stored) * rwl}

.control
let stored = 0
let case = 0
let full = 0
let floating = 0
let power = 0
let held = 0

* case 0: RBL precharged; 1: RBL floating; 2: RBL floating and RWL at VDD
while stored lt 2
  let case = 0
  while case lt 3
    let full = case eq 2
    let floating = case ge 1
    alterparam stored=$&stored
    alterparam full=$&full
    alterparam floating=$&floating
    reset
    op
    let power = -(v(vdd) * i(vvdd) + v(vreg) * i(vreg) + v(pre) * i(vrbl) + v(wwl) * i(vwwl) + v(wbl) * i(vwbl) + v(rwl) * i(vrwl))
    let power = 1e12 * power
    if stored eq 0
      let held = v(xbit.n1) lt v(xbit.n2)
    else
      let held = v(xbit.n1) gt v(xbit.n2)
    end
    if case eq 0
      set tag = pre
    end
    if case eq 1
      set tag = float
    end
    if case eq 2
      set tag = vdd
    end
    echo "held_{$&stored}_$tag = $&held"
    echo "cell_pw_{$&stored}_$tag = $&power"
    let case = case + 1
  end
  let stored = stored + 1
end
.endc
.end
