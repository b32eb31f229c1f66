* write_sweep: write of "1" at SS 1.08 V -40 C against pull-down size and WWL-to-RWL delay
* Schematic study (no extraction) for doc/cell_sizing.md; run with tools/write_sweep.sh.

.lib cornerMOSlv.lib mos_ss_mismatch
.temp -40
.param vdd=1.08 vcc=0.3 tr=50p delay=0.6n wpd=0.15u lpd=0.13u
.param tw=5n

.subckt cell WBL WWL RWL VCC VDD VSS
XMP1 N1 N2 RWL VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN1 N1 N2 VSS VSS sg13_lv_nmos w={wpd} l={lpd} ng=1
XMP2 N2 N1 RWL VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN2 N2 N1 VSS VSS sg13_lv_nmos w={wpd} l={lpd} ng=1
XMW WBL WWL N1 VSS sg13_lv_nmos w=0.50u l=0.50u ng=1
XMR VCC N1 VCC VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends

Xbit WBL WWL RWL VCC VDD VSS cell
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrwl RWL 0 PWL(0 {vcc} {tw+delay} {vcc} {tw+delay+tr} {vdd})
Vwwl WWL 0 PWL(0 0 {tw} 0 {tw+tr} {vdd})
Vwbl WBL 0 PWL(0 {vcc} {tw-0.5n} {vcc} {tw-0.5n+tr} {vdd})
.ic v(xbit.n1)=0 v(xbit.n2)={vcc}

.control
setseed 11
let sample = 0
while sample lt 41
  reset
  tran 10p 15n
  meas tran n1_end find v(xbit.n1) at=14.9n
  meas tran n2_end find v(xbit.n2) at=14.9n
  let written = n1_end gt n2_end
  echo "sample $&sample written $&written"
  let sample = sample + 1
end
.endc
.end
