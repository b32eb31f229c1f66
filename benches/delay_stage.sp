* delay_stage: the write delay of the cross slice from WEN to WR, and each of its two stages with a sharp input

* part=0 runs the chain from WEN, part=1 times its first stage from WEN to
* D1, and part=2 forces D1 through 1 mohm with the same sharp fall and times
* the second stage from D1 to WR, which drives WR into all 16 RWL drivers
.param edge=10p step=0.5n part=0
.param force={part == 2 ? 1m : 1G}

Xdut IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8
+ DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 WEN PCHN VCC VDD VSS lcsram16x16_cross
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vidle IDLE 0 0
Vpchn PCHN 0 0
Vwen WEN 0 PWL(0 0 {step} 0 {step + edge} {vdd})
Vfall FALL 0 PWL(0 {vdd} {step} {vdd} {step + edge} 0)
Rforce FALL xdut.xwrite_delay.d1 {force}

.include slice_standby.sp

* the rails of the extracted slice factor far faster with KLU
.options klu

.control
let part = 0
let half = 0
let chain = 0
let first = 0
let last = 0
* the netlist as read serves the first part, because reloading the slice
* costs about a second
while part lt 3
  if part gt 0
    alterparam part=$&part
    reset
  end
  tran 1p 2n 0 10p
  let half = v(vdd) / 2
  meas tran wen_at when v(wen)=$&half rise=1
  meas tran fall_at when v(fall)=$&half fall=1
  if part eq 0
    meas tran wr_at when v(xdut.wr)=$&half rise=1
    let chain = 1e9 * (wr_at - wen_at)
    echo "chain_ns = $&chain"
  end
  if part eq 1
    meas tran d1_at when v(xdut.xwrite_delay.d1)=$&half fall=1
    let first = 1e9 * (d1_at - wen_at)
    echo "first_stage_ns = $&first"
  end
  if part eq 2
    meas tran wr_at when v(xdut.wr)=$&half rise=1
    let last = 1e9 * (wr_at - fall_at)
    echo "last_stage_ns = $&last"
  end
  let part = part + 1
end
.endc
.end
