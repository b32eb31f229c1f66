* drv: hold butterfly of lcsram_bit while the cell supply steps down, retention voltage

.param top=0.45 step=0.005 steps=71
* bisect=0 walks down every step, as a check on the bisection
.param bisect=1

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {top}
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}
Vwwl WWL 0 0
Vwbl WBL 0 {top}
Vrwl RWL 0 {top}

* rotated axes, as in the snm bench
Vt T 0 0
Ba A 0 V = V(T)*V(RWL) + V(xbit.n2) - V(xbit.n1)
Ga 0 xbit.n1 A 0 1k
Bb B 0 V = V(xbit.n1) - V(T)*V(RWL) - V(xbit.n2)
Gb 0 xbit.n2 B 0 0

.csparam at_bisect={bisect}

.control
let top = 0.45
let step = 0.005
let steps = 71
let at_270 = floor((top - 0.27) / step + 0.5)
let bisect = at_bisect
let k = 0
let retention = top + step
let lobe0_270 = 0
let lobe1_270 = 0
let lobe0_last = 0
let lobe1_last = 0
let open = 1
* lowest step known open and highest known closed; steps stands for the floor
let lowest_open = -1
let highest_closed = steps
let runs = 0

* Loop state lives in the const plot, so it outlives the sweeps' plots.
let supply = 0
let n = 0
let i = 0
let x = 0
let here = 0
let run = 0
let peak = 0
let above = 0
let best = 0
let low = 0
let lobe0 = 0
let lobe1 = 0
* The lobes shrink with the supply, so the lowest open step is found by
* bisection at the same 5 mV resolution. The step at 0.27 V goes second for
* its lobes.
while runs lt steps
  * RWL, WBL and VCC all follow the cell supply, the n-well stays at VDD
  let supply = top - k * step
  alter Vrwl dc = $&supply
  alter Vwbl dc = $&supply
  alter Vreg dc = $&supply

  alter Ga gain=1k
  alter Gb gain=0
  dc Vt -1 1 0.01
  set curve_a = $curplot
  alter Ga gain=0
  alter Gb gain=1k
  dc Vt -1 1 0.01
  set curve_b = $curplot
  let n1a = {$curve_a}.v(xbit.n1)
  let n2a = {$curve_a}.v(xbit.n2)
  let n1b = v(xbit.n1)
  let n2b = v(xbit.n2)
  let side = ((n1a + n2a) - (n1b + n2b)) / 2

  * lobes of a stored 0 and a stored 1, outer runs skipped
  let n = length(side)
  let i = 0
  let run = -1
  let peak = 0
  let above = -1
  let best = -1
  let lobe0 = 0
  let lobe1 = 0
  while i le n
    let here = -1
    if i lt n
      let x = side[i]
      let here = x gt 0
    end
    if here ne run
      if run eq 1
        let above = peak
      end
      if run eq 0
        if above ge 0
          let low = (above lt peak) * above + (above ge peak) * peak
          if low gt best
            let best = low
            let lobe0 = above
            let lobe1 = peak
          end
        end
      end
      let run = here
      let peak = 0
    end
    if i lt n
      let peak = (abs(x) gt peak) * abs(x) + (abs(x) le peak) * peak
    end
    let i = i + 1
  end
  setplot const
  destroy $curve_a $curve_b

  let open = best gt 0
  if open eq 1
    let lowest_open = k
    let retention = supply
    let lobe0_last = 1000 * lobe0
    let lobe1_last = 1000 * lobe1
  else
    let highest_closed = k
  end
  if abs(supply - 0.27) lt step / 2
    let lobe0_270 = 1000 * lobe0
    let lobe1_270 = 1000 * lobe1
  end
  let runs = runs + 1

  * a cell closed at the top of the scan ends it
  if lowest_open lt 0
    break
  end
  if highest_closed - lowest_open le 1
    break
  end
  if bisect eq 0
    let k = k + 1
  else
    if runs eq 1
      let k = at_270
    else
      let k = floor((lowest_open + highest_closed) / 2)
    end
  end
end

echo "retention_v = $&retention"
echo "lobe0_270_mv = $&lobe0_270"
echo "lobe1_270_mv = $&lobe1_270"
echo "lobe0_retention_mv = $&lobe0_last"
echo "lobe1_retention_mv = $&lobe1_last"
echo "drv_runs = $&runs"
.endc
.end
