* standby: the whole block in standby, its power for three stored patterns, and the stored values through a standby on the real RWL drivers

* A checkerboard, 1 where the row and column numbers add up to an odd
* number, is stored by .ic and settles for 1 us in standby, where the power
* is taken, and the block stays in standby until 2 us. PCHN rises at the end
* of the hold, row 15 is read through the sense inverters and the other rows
* are woken together, so that a value lost in standby shows at full supply.
* At 27 C all 0 and all 1 follow, each from its own operating point.
.param edge=50p wake_edge=200p settle=1u hold=2u width=3n largest=200n
.param read={hold + 1n}
.param wake={read + width + 1n}
.param check={wake + wake_edge + 2n}
.param pattern=2
.func stored(row, column) {pattern == 2 ? (row + column) - 2 * floor((row + column) / 2) : pattern}

Xdut WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE WAKE RIN
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ IDLE PCHN VCC VDD VSS lcsram16x16
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
* VCC regulator with its rail resistance
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vidle IDLE 0 0
Vpchn PCHN 0 PWL(0 0 {hold} 0 {hold + edge} {vdd})
Vrin RIN 0 PWL(0 0 {read} 0 {read + edge} {vdd} {read + width} {vdd} {read + width + edge} 0)
* The 15 rows are woken over 200 ps, because with a 50 ps edge the time step
* collapsed at the wake of the whole block at tt 27 C.
Vwake WAKE 0 PWL(0 0 {wake} 0 {wake + wake_edge} {vdd})

.include block_pattern.sp

* The times reach the control section as parameters, because an operating
* point of the block alone takes several seconds.
.csparam at_settle={settle}
.csparam at_hold={hold}
.csparam at_largest={largest}
.csparam at_read={read}
.csparam at_width={width}
.csparam at_check={check}
.csparam supply={vdd}

.include slice_standby.sp

* SPARSE factors the dense rails of the extracted block many times slower
.options klu

.control
let rail = 0
let half = 0
let settle = 0
let stop = 0
let sample = 0
let errors = 0
let column = 0
let row = 0
let code = 0
let expected = 0
let stored = 0
let high = 0
let margin = 0
let least = 0
let check = 0
let held_at = 0
let largest = 0
let current = 0
let from_vdd = 0
let from_vcc = 0
let total = 0
let greatest = 0
let pattern_errors = 0
let at_room = 0
let complete = 0

let rail = supply
let half = rail / 2
let settle = at_settle
let sample = at_read + at_width - 0.1n
let check = at_check
let held_at = at_hold
let largest = at_largest

* The checkerboard runs first and on through the hold, read and wake. The
* two uniform patterns follow only at 27 C, where the standby power is
* stated, because each costs as much again as the hold. What VCC sinks is
* burnt in the regulator, so it is not taken off the total.
foreach pattern 2 0 1
  let code = $pattern
  let stop = settle + 1n
  if code eq 2
    let stop = check + 0.1n
  else
    alterparam pattern=$pattern
    reset
  end
  * the standby holds nothing but leakage, so large steps are taken there
  tran 10p $&stop 0 $&largest

  meas tran current find i(vvdd) at=$&settle
  let from_vdd = -1e9 * rail * current
  meas tran current find i(vreg) at=$&settle
  let from_vcc = -1e9 * v(vreg)[0] * current
  let total = from_vdd + (from_vcc gt 0) * from_vcc
  let greatest = (total gt greatest) * total + (total le greatest) * greatest

  * cells out of the pattern when the power is taken
  let row = 0
  while row lt 16
    let column = 0
    while column lt 16
      let expected = (code eq 2) * ((row + column) - 2 * floor((row + column) / 2)) + (code eq 1)
      meas tran held find v(state_r{$&row}_c{$&column}) at=$&settle
      let pattern_errors = pattern_errors + ((held gt 0) ne expected)
      let column = column + 1
    end
    let row = row + 1
  end

  if code eq 0
    echo "block_vdd_nw_all0 = $&from_vdd"
    echo "block_vcc_nw_all0 = $&from_vcc"
    echo "block_nw_all0 = $&total"
  end
  if code eq 1
    echo "block_vdd_nw_all1 = $&from_vdd"
    echo "block_vcc_nw_all1 = $&from_vcc"
    echo "block_nw_all1 = $&total"
  end
  if code eq 2
    echo "block_vdd_nw_checker = $&from_vdd"
    echo "block_vcc_nw_checker = $&from_vcc"
    echo "block_nw_checker = $&total"

    * row 15 read through the sense inverters, DOUT high for a stored 1
    let least = rail
    let column = 0
    while column lt 16
      let stored = (column + 15) - 2 * floor((column + 15) / 2)
      meas tran dout find v(dout{$&column}) at=$&sample
      meas tran held find v(state_r15_c{$&column}) at=$&held_at
      let high = dout gt half
      let errors = errors + (high ne stored)
      let margin = (2 * stored - 1) * held
      let least = (margin lt least) * margin + (margin ge least) * least
      let column = column + 1
    end

    * the other rows, woken together
    let row = 0
    while row lt 15
      let column = 0
      while column lt 16
        let stored = (row + column) - 2 * floor((row + column) / 2)
        meas tran woken find v(state_r{$&row}_c{$&column}) at=$&check
        meas tran held find v(state_r{$&row}_c{$&column}) at=$&held_at
        let high = woken gt 0
        let errors = errors + (high ne stored)
        let margin = (2 * stored - 1) * held
        let least = (margin lt least) * margin + (margin ge least) * least
        let column = column + 1
      end
      let row = row + 1
    end
    let least = 1000 * least
    echo "hold_errors = $&errors"
    echo "hold_margin_mv = $&least"

    * RWL of the row read, as its driver holds it in standby
    meas tran rwl_held find v(xdut.rwl15) at=$&held_at
    let rwl_held = 1000 * rwl_held
    echo "rwl_standby_mv = $&rwl_held"

    let at_room = abs(@rreg[temp] - 27) lt 0.01
  end
  if at_room eq 0
    break
  end
end
echo "pattern_errors = $&pattern_errors"

* A pattern that was not held gives no block figure, so the row that
* needs it fails for want of it.
let complete = (pattern_errors eq 0) * at_room
if complete ne 0
  echo "block_nw = $&greatest"
end

.endc
.end
