* drv_check: both stored values through a collapsed cell supply, a transient check of the drv bench

.param vret=0.27 offset=0.01 stored=1
.param level={vret+offset}
* The supply comes back over 200 ns, so the check sees the state that the
* hold left. A 10 ns edge is a race of its own, which flipped a stored 1
* from 0.155 V at tt.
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
.ic v(xbit.n1)={stored*vdd} v(xbit.n2)={(1-stored)*vdd}

.control
* cases: stored 0 and 1 at vret + 10 mV, then at vret - 20 mV
let case = 0
let kept = 0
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
  tran 1n 2.3u
  meas tran n1_end find v(xbit.n1) at=2.29u
  meas tran n2_end find v(xbit.n2) at=2.29u
  if case eq 0 or case eq 2
    let kept = (n1_end lt 0.2) * (n2_end gt 0.8)
  else
    let kept = (n1_end gt 0.8) * (n2_end lt 0.2)
  end
  if case eq 0
    echo "kept0_above = $&kept"
  end
  if case eq 1
    echo "kept1_above = $&kept"
  end
  if case eq 2
    echo "kept0_below = $&kept"
  end
  if case eq 3
    echo "kept1_below = $&kept"
  end
  let case = case + 1
end
.endc
.end
