* snm: read and hold butterflies of lcsram_bit, noise margins on Seevinck's rotated axes

.param read=1
.param rail={read*vdd + (1-read)*vcc}

Xbit WBL WWL RBL RWL VCC VDD VSS lcsram_bit
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreg VREG 0 {vcc}
Rreg VREG VCC 10
Vrbl RBL 0 {vdd}
Vwwl WWL 0 0
Vwbl WBL 0 {vcc}
Vrwl RWL 0 {rail}

* T runs the rotated u axis across the cell supply, u = T V(RWL) / sqrt(2).
* Ga holds N1 at N2 + sqrt(2) u (curve A, N2 against N1), Gb holds N2 at
* N1 - sqrt(2) u (curve B). One of the two conducts in each sweep, so the
* same cell, with the same mismatch, gives both curves.
Vt T 0 0
Ba A 0 V = V(T)*V(RWL) + V(xbit.n2) - V(xbit.n1)
Ga 0 xbit.n1 A 0 1k
Bb B 0 V = V(xbit.n1) - V(T)*V(RWL) - V(xbit.n2)
Gb 0 xbit.n2 B 0 0

.control
set wr_singlescale
set wr_vecnames

* Loop state lives in the const plot, so it outlives the sweeps' plots.
let pass = 0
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
let snm = 0
while pass lt 2
  if pass eq 0
    alterparam read=1
  else
    alterparam read=0
  end
  reset

  * curve A, then curve B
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

  * side of the square between the curves at equal u
  let va = (n1a + n2a) / sqrt(2)
  let vb = (n1b + n2b) / sqrt(2)
  let side = (va - vb) / sqrt(2)

  * The side changes sign at each crossing of the curves. A run above zero
  * followed by a run below is the lobe of a stored 0 (N1 low) and then the
  * lobe of a stored 1, with the metastable point between them. The runs at
  * both ends lie outside the stable points and are skipped.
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
  let snm = 1000 * ((lobe0 lt lobe1) * lobe0 + (lobe0 ge lobe1) * lobe1)

  if pass eq 0
    wrdata read_vtc.txt n1a n2a n1b n2b
    echo "read_snm_mv = $&snm"
  else
    wrdata hold_vtc.txt n1a n2a n1b n2b
    echo "hold_snm_vcc_mv = $&snm"
  end
  setplot const
  destroy $curve_a $curve_b
  let pass = pass + 1
end
.endc
.end
