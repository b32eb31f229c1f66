* drv_check: both stored values through a collapsed cell supply, a transient check of the drv bench

.param vret=0.27 offset=0.01 stored=1
.param level={vret+offset}
* The supply comes back over 200 ns. Coming back from below the retention
* voltage is a race of its own: at tt it flipped a stored 1 from 0.13 V even
* over 200 ns, so the value below is also read at the end of the hold.
.param hold=2u fall=10n rise=200n start=20n
.param down={start+fall} up={start+fall+hold} back={start+fall+hold+rise}

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 PWL(0 {vcc} {start} {vcc} {down} {level} {up} {level} {back} {vcc})
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}
Vwwl WWL 0 0
Vwbl WBL 0 PWL(0 {vcc} {start} {vcc} {down} {level} {up} {level} {back} {vcc})
Vrwl RWL 0 PWL(0 {vdd} {start} {vdd} {down} {level} {up} {level} {back} {vdd})

* carry the end of the hold and of the run into the control section
Vheld HELD 0 {up}
Vend END 0 {back+50n}
.ic v(xbit.n1)={stored*vdd} v(xbit.n2)={(1-stored)*vdd}

.control
* loop state in the const plot, so it outlives the runs' plots
let stop = 0
let check = 0
let held_at = 0
let held = 0
let step = 0
let case = 0
let kept = 0
op
let stop = v(end)
let check = stop - 10n
let held_at = v(held) - 1n
let step = 1n

* stored 0 and 1 at vret + 10 mV, then at vret - 20 mV
while case lt 4
  if case lt 2
    alterparam offset=0.01
  else
    alterparam offset=-0.02
  end
  if case eq 0 or case eq 2
    alterparam stored=0
  else
    alterparam stored=1
  end
  reset
  tran $&step $&stop 0 20n
  meas tran n1_end find v(xbit.n1) at=$&check
  meas tran n2_end find v(xbit.n2) at=$&check
  meas tran n1_held find v(xbit.n1) at=$&held_at
  meas tran n2_held find v(xbit.n2) at=$&held_at
  if case eq 0 or case eq 2
    let kept = (n1_end lt 0.2) * (n2_end gt 0.8)
    let held = n1_held lt n2_held
  else
    let kept = (n1_end gt 0.8) * (n2_end lt 0.2)
    let held = n1_held gt n2_held
  end
  if case eq 0
    echo "kept0_above = $&kept"
  end
  if case eq 1
    echo "kept1_above = $&kept"
  end
  if case eq 2
    echo "kept0_below = $&kept"
    echo "held0_below = $&held"
  end
  if case eq 3
    echo "kept1_below = $&kept"
    echo "held1_below = $&held"
  end
  let case = case + 1
end
.endc
.end
