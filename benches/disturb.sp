* disturb: an unselected lcsram_bit at VCC while reads of its column pull RBL to VCC

* A read holds RBL at VCC for window, the longest read that a 1 MHz
* sequencer clock gives, and the precharge takes it back to VDD for one
* 2 ns cycle before the next read. The 0.1 ns edges are steeper than any
* real RBL edge. After the reads the row is woken and read at full supply.
.param stored=1 reads=1 window=1u gap=2n edge=0.1n start=10n
.param period={window + gap + 2 * edge}
.param wake={start + reads * period + 100n}

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl RBL 0 PULSE({vdd} {vcc} {start} {edge} {edge} {window} {period} {reads})
Vwwl WWL 0 0
Vwbl WBL 0 {vcc}
Vrwl RWL 0 PWL(0 {vcc} {wake} {vcc} {wake + 50p} {vdd})

* carry the times into the control section
Vwake AT_WAKE 0 {wake}
.ic v(xbit.n1)={stored * vcc} v(xbit.n2)={(1 - stored) * vcc}

.control
let stored = 1
let reads = 1
let flips = 0
let flips0 = 0
let lost = 0
let check = 0
let stop = 0
let low = 0
let woken = 0

* a stored 1, then a stored 0, each under one read and under 16 in a row
while stored ge 0
  let reads = 1
  while reads le 16
    alterparam stored=$&stored
    alterparam reads=$&reads
    reset
    op
    let woken = v(at_wake)
    let check = woken + 15n
    let stop = check + 1n
    * the windows hold nothing but leakage and the edges are breakpoints, so
    * 20 ns steps give the figures of 2 ns steps (doc/ci_budget.md)
    tran 10p $&stop 0 20n
    meas tran n1_end find v(xbit.n1) at=$&check
    meas tran n2_end find v(xbit.n2) at=$&check
    meas tran n1_low min v(xbit.n1) from=0 to=$&woken
    meas tran n1_high max v(xbit.n1) from=0 to=$&woken
    if stored eq 1
      let lost = n1_end lt n2_end
      let flips = flips + lost
      let low = 1000 * n1_low
      echo "lost1_reads{$&reads} = $&lost"
      echo "n1_low1_reads{$&reads}_mv = $&low"
    else
      let lost = n1_end gt n2_end
      let flips0 = flips0 + lost
      let low = 1000 * n1_high
      echo "lost0_reads{$&reads} = $&lost"
      echo "n1_high0_reads{$&reads}_mv = $&low"
    end
    let reads = reads + 15
  end
  let stored = stored - 1
end
echo "flips = $&flips"
echo "flips_0 = $&flips0"
.endc
.end
