* write_cell: write of "1" into lcsram_bit with ideal word-line edges
* The RWL and WWL edges are sources here; the block-level write bench drives the real drivers.

.param tr=50p delay=0.6n gap=2n window=10n

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
* VCC regulator with its rail resistance
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}

* optional read of "0" ending one sequencer cycle before the write
.param read=0
.param rd={vcc+read*(vdd-vcc)}
.param tw={3n+gap}
Vrwl RWL 0 PWL(0 {vcc} 1n {vcc} {1n+tr} {rd} 3n {rd} {3n+tr} {vcc} {tw+delay} {vcc} {tw+delay+tr} {vdd} {tw+window} {vdd})
Vwwl WWL 0 PWL(0 0 {tw} 0 {tw+tr} {vdd} {tw+window} {vdd})
Vwbl WBL 0 PWL(0 {vcc} {tw-0.5n} {vcc} {tw-0.5n+tr} {vdd} {tw+window} {vdd})
.ic v(xbit.n1)=0 v(xbit.n2)={vcc}

.control
* from settled standby, then right after a read of the opposite value
let start = 5n + 25p
let stop = 5n + 10n
let pass = 0
while pass lt 2
  alterparam read=$&pass
  reset
  tran 5p 15.1n uic
  meas tran n2_start find v(xbit.n2) at=$&start
  meas tran n1_end find v(xbit.n1) at=$&stop
  meas tran n2_end find v(xbit.n2) at=$&stop
  * the probe is forced to 0 at the window end, so the crossing always exists
  let probe = v(xbit.n2) * (time lt stop)
  let level = 0.1 * n2_start
  meas tran cross when probe=$&level fall=1 from=$&start
  let written = n1_end gt n2_end
  let write_ns = 1e9 * (written * (cross - start) + (1 - written) * (stop - start))
  if pass eq 0
    echo "write1_ns = $&write_ns"
  else
    echo "write1_after_read_ns = $&write_ns"
  end
  let pass = pass + 1
end
.endc


.end
