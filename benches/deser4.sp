deser4 PRBS7 capture behind a sa_latch
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/sa_latch.spice"
.include "../cells/deser4.spice"

.param vcm=1.0 rsrc=1k
.csparam vhalf={vdd/2}

* supplies, deser4 on its own source for the current figure
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* 800 MHz strobe, 50 ps edges behind 50 ohm, rising crossings at 0.525 ns + n 1.25 ns.
* It stops after deser4 edge 82, as a burst stops after 11 edges, with 83 mod 4 = 11 mod 4.
* The last edge stays high for 40 ns, as the fall sampler's clock does, then falls and stays
* low for 40 ns, as the rise sampler's clock does.
Vck ckx cklast pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n 90)
Vcklast cklast 0 pwl(0 0 113n 0 113.05n {vdd} 153n {vdd} 153.05n 0)
Rck ckx clk 50

* reset released in the low phase before clock edge 8, which is deser4 edge 0
Vrst rstx 0 pwl(0 0 9.98n 0 10.03n {vdd})
Rrst rstx rstb 50

* PRBS7 (x^7 + x^6 + 1, seed all ones) at 800 Mb/s, one bit per clock edge from
* edge 0, changing at the clk falling edges, +-150 mV about 1.0 V
Vdat dat 0 pwl(0 0.15 8.63n 0.15 8.67n -0.15 16.13n -0.15 16.17n 0.15
+ 17.38n 0.15 17.42n -0.15 23.63n -0.15 23.67n 0.15 26.13n 0.15 26.17n -0.15
+ 31.13n -0.15 31.17n 0.15 32.38n 0.15 32.42n -0.15 33.63n -0.15 33.67n 0.15
+ 34.88n 0.15 34.92n -0.15 38.63n -0.15 38.67n 0.15 43.63n 0.15 43.67n -0.15
+ 46.13n -0.15 46.17n 0.15 47.38n 0.15 47.42n -0.15 51.13n -0.15 51.17n 0.15
+ 52.38n 0.15 52.42n -0.15 53.63n -0.15 53.67n 0.15 56.13n 0.15 56.17n -0.15
+ 58.63n -0.15 58.67n 0.15 62.38n 0.15 62.42n -0.15 63.63n -0.15 63.67n 0.15
+ 64.88n 0.15 64.92n -0.15 66.13n -0.15 66.17n 0.15 67.38n 0.15 67.42n -0.15
+ 69.88n -0.15 69.92n 0.15 76.13n 0.15 76.17n -0.15 77.38n -0.15 77.42n 0.15
+ 78.63n 0.15 78.67n -0.15 83.63n -0.15 83.67n 0.15 87.38n 0.15 87.42n -0.15
+ 91.13n -0.15 91.17n 0.15 92.38n 0.15 92.42n -0.15 94.88n -0.15 94.92n 0.15
+ 96.13n 0.15 96.17n -0.15 98.63n -0.15 98.67n 0.15 101.13n 0.15 101.17n -0.15
+ 102.38n -0.15 102.42n 0.15 104.88n 0.15 104.92n -0.15 106.13n -0.15 106.17n 0.15
+ 107.38n 0.15 107.42n -0.15 108.63n -0.15 108.67n 0.15 111.13n 0.15 111.17n -0.15
+ 112.38n -0.15 112.42n 0.15)
Bp inps 0 v = {vcm}+v(dat)/2
Bn inns 0 v = {vcm}-v(dat)/2
* estimated AF-CTLE output resistance
Rp inps inp {rsrc}
Rn inns inn {rsrc}

Xsampler vdds 0 inp inn clk d db sa_latch
Xdut vdd 0 d clk rstb q0 q1 q2 q3 wclk p0 p1 p2 phase deser4

* estimated des8to16 loads, a flop input and its route
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cwclk wclk 0 20f
Cp0 p0 0 5f
Cp1 p1 0 5f
Cp2 p2 0 5f
Cphase phase 0 5f

.control
* expected bits from the same LFSR, bit i is sampled at clock edge i
let nbits = 92
let prbs = vector(nbits)*0
let r1 = 1
let r2 = 1
let r3 = 1
let r4 = 1
let r5 = 1
let r6 = 1
let r7 = 1
let i = 0
while i < nbits
  let prbs[i] = r7
  let fb = r7 + r6 - 2*r7*r6
  let r7 = r6
  let r6 = r5
  let r5 = r4
  let r4 = r3
  let r3 = r2
  let r2 = r1
  let r1 = fb
  let i = i + 1
end

tran 2p 194n 0 20p
linearize v(clk) v(q0) v(q1) v(q2) v(q3) v(wclk) v(p0) v(p1) v(p2) v(phase) i(vdd)
let tlin = 2e-12
let vh = $&vhalf
let period = 1.25e-9
let tzero = 0.525e-9 + 8*period

* Word w holds the sampler decisions of deser4 edges 4w-1 to 4w+2, which are
* pattern bits 4w+7 to 4w+10. It is loaded at edge 4w+3 and read at edge 4w+5,
* where wclk rises.
let bit_errors = 0
let shift_errors = 0
let wclk_errors = 0
let bits_checked = 0
let tq_max = 0
let w = 0
while w < 20
  let kread = floor((tzero + (4*w+5)*period)/tlin)
  let kupdate = floor((tzero + (4*w+3)*period)/tlin)
  let kbefore = kupdate - 10
  let base = 4*w + 7
  let j = 0
  while j < 4
    let got = ((j eq 0)*v(q0)[kread] + (j eq 1)*v(q1)[kread] + (j eq 2)*v(q2)[kread] + (j eq 3)*v(q3)[kread]) gt vh
    let want = prbs[base + j]
    if got ne want
      let bit_errors = bit_errors + 1
    end
    let bits_checked = bits_checked + 1

*   clock to output on the update edge, for outputs that change
    let old = ((j eq 0)*v(q0)[kbefore] + (j eq 1)*v(q1)[kbefore] + (j eq 2)*v(q2)[kbefore] + (j eq 3)*v(q3)[kbefore]) gt vh
    if old ne got
      let k = kupdate - 50
      while v(clk)[k] lt vh
        let k = k + 1
      end
      let tck = (k - 1 + (vh - v(clk)[k-1])/(v(clk)[k] - v(clk)[k-1]))*tlin
      let k = kbefore
      let qk = old
      while qk eq old
        let k = k + 1
        let vnow = (j eq 0)*v(q0)[k] + (j eq 1)*v(q1)[k] + (j eq 2)*v(q2)[k] + (j eq 3)*v(q3)[k]
        let qk = vnow gt vh
      end
      let vlast = (j eq 0)*v(q0)[k-1] + (j eq 1)*v(q1)[k-1] + (j eq 2)*v(q2)[k-1] + (j eq 3)*v(q3)[k-1]
      let tq = (k - 1 + (vh - vlast)/(vnow - vlast))*tlin
      let tq_max = max(tq_max, tq - tck)
    end
    let j = j + 1
  end

* shift stages before the read edge hold pattern bits 4w+11 (p0) down to 4w+9 (p2)
  if (v(p0)[kread] gt vh) ne prbs[base + 4]
    let shift_errors = shift_errors + 1
  end
  if (v(p1)[kread] gt vh) ne prbs[base + 3]
    let shift_errors = shift_errors + 1
  end
  if (v(p2)[kread] gt vh) ne prbs[base + 2]
    let shift_errors = shift_errors + 1
  end

* wclk and phase are low half a period after the update edge, both high half a period after
* the read edge
  if v(wclk)[kupdate + 312] gt vh
    let wclk_errors = wclk_errors + 1
  end
  if v(wclk)[kread + 312] lt vh
    let wclk_errors = wclk_errors + 1
  end
  if v(phase)[kupdate + 312] gt vh
    let wclk_errors = wclk_errors + 1
  end
  if v(phase)[kread + 312] lt vh
    let wclk_errors = wclk_errors + 1
  end
  let w = w + 1
end

* Held after the strobe stops, 39 ns after the last edge with the clock high and again 39 ns
* after it fell: word 19 (pattern bits 83 to 86), the decisions of edges 79 to 81 in the shift
* stages (bits 87 to 89, p0 the newest), and the count 83 mod 4 = 3 (phase low, wclk high).
let held_bits = 0
let held_errors = 18
let h = 0
while h < 2
  let khold = floor((152e-9 + h*40e-9)/tlin)
  let got = (v(q0)[khold] gt vh) + 2*(v(q1)[khold] gt vh) + 4*(v(q2)[khold] gt vh) + 8*(v(q3)[khold] gt vh)
  let want = prbs[83] + 2*prbs[84] + 4*prbs[85] + 8*prbs[86]
  let j = 0
  while j < 4
    let held_errors = held_errors - ((floor(got/2^j) % 2) eq (floor(want/2^j) % 2))
    let j = j + 1
  end
  let held_errors = held_errors - ((v(p0)[khold] gt vh) eq prbs[89])
  let held_errors = held_errors - ((v(p1)[khold] gt vh) eq prbs[88])
  let held_errors = held_errors - ((v(p2)[khold] gt vh) eq prbs[87])
  let held_errors = held_errors - (v(wclk)[khold] gt vh)
  let held_errors = held_errors - (v(phase)[khold] lt vh)
  let held_bits = held_bits + 9
  let h = h + 1
end

let bits = bits_checked
let tq_ps = 1e12*tq_max
let ivdd_ua = -1e6*mean(i(vdd)[floor(tzero/tlin),floor((tzero+80*period)/tlin)])
print bit_errors bits shift_errors held_errors held_bits wclk_errors tq_ps ivdd_ua
.endc
.end
