zq_cmp offset, 1 mV resolution and delay
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/zq_cmp.spice"

* input settings, changed by the control block
.param vcm=0.4 va=0 vb=0 vc=0
.csparam vhalf={vdd/2}

Vdd vdd 0 {vdd}

* 100 MHz clock, 50 ps edges behind 50 ohm, rising crossings at 5.025 ns + k 10 ns
Vck ckx 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rck ckx clk 50

* inp is the ZQ pad (two 240 ohm legs), inn the Vref tap (estimated 5 kohm)
* inp steps at the clk falling edges before edges 2 and 4
Vzq zqx 0 pwl(0 {vcm+va} 20.005n {vcm+va} 20.045n {vcm+vb} 40.005n {vcm+vb} 40.045n {vcm+vc})
Rzq zqx inp 120
Vref refx 0 dc {vcm}
Rref refx inn 5k

Xdut vdd 0 inp inn clk q zq_cmp
* estimated zq_loop input load
Cq q 0 5f

.control
let vh = $&vhalf
let tlin = 10e-12
compose cms values 0.35 0.40 0.45
let offsets = vector(3)*0
let resolve_1mv = 1
let tq_max = 0
let ivdd_ua = 0
let c = 0
while c < 3
  let cm = cms[c]
  set cm = "$&cm"
  alterparam vcm=$cm

* bounded bisection on the first decision from a settled input, 10 steps over +-10 mV
  let lo = -10e-3
  let hi = 10e-3
  let step = 0
  while step < 10
    let mid = (lo + hi)/2
    set mid = "$&mid"
    alterparam va=$mid
    alterparam vb=$mid
    alterparam vc=$mid
    reset
    tran 10p 10n 0 100p
    let decision = v(q)[length(v(q))-1] gt vh
    set decision = "$&decision"
    setplot const
    if $decision
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let offsets[c] = (lo + hi)/2
  let off = offsets[c]

* -1, +1 and -1 mV about the offset, two edges each
  let va = off - 1e-3
  let vb = off + 1e-3
  set va = "$&va"
  set vb = "$&vb"
  alterparam va=$va
  alterparam vb=$vb
  alterparam vc=$va
  reset
  tran 10p 62n 0 100p
  linearize v(clk) v(q) i(vdd)
  compose want values 0 0 1 1 0 0
  let wrong = 0
  let e = 0
  while e < 6
    let k = floor((5.025e-9 + e*10e-9 + 4.9e-9)/tlin)
    let got = v(q)[k] gt vh
    if got ne want[e]
      let wrong = 1
    end
    let e = e + 1
  end

* clk to q on the rising and falling decisions
  compose edges values 2 4
  let tqs = vector(2)*0
  let m = 0
  while m < 2
    let k = floor((5.025e-9 + edges[m]*10e-9 - 0.5e-9)/tlin)
    while v(clk)[k] lt vh
      let k = k + 1
    end
    let tck = (k - 1 + (vh - v(clk)[k-1])/(v(clk)[k] - v(clk)[k-1]))*tlin
    let qstart = v(q)[k] gt vh
    let kend = k + 480
    while (v(q)[k] gt vh) eq qstart
      let k = k + 1
      if k gt kend
        break
      end
    end
    let tq = (k - 1 + (vh - v(q)[k-1])/(v(q)[k] - v(q)[k-1]))*tlin
    let tqs[m] = tq - tck
    let m = m + 1
  end
  let iavg = -1e6*mean(i(vdd))
  set wrong = "$&wrong"
  let tq0 = tqs[0]
  let tq1 = tqs[1]
  set tq0 = "$&tq0"
  set tq1 = "$&tq1"
  set iavg = "$&iavg"
  setplot const
  if $wrong
    let resolve_1mv = 0
  end
  let tq_max = max(tq_max, max($tq0, $tq1))
  let ivdd_ua = max(ivdd_ua, $iavg)
  let c = c + 1
end

let offset_mv = 1e3*offsets[1]
let offset_spread_mv = 1e3*(vecmax(offsets) - vecmin(offsets))
let tq_ns = 1e9*tq_max
print offset_mv offset_spread_mv resolve_1mv tq_ns ivdd_ua
.endc
.end
