txser: 8:1 serialiser, reset release, PRBS7 and 1010 words
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/txser.spice"
.include "../cells/lvstl_drv.spice"

Vvdd vdd 0 {vdd}

* 800 MHz clock pair, 60 ps edges behind 50 ohm
* ck rises (mid edge) at n x 1.25 ns and falls 625 ps later.
Vck cks 0 pulse(0 {vdd} 1.22n 60p 60p 565p 1.25n)
Vckb ckbs 0 pulse({vdd} 0 1.22n 60p 60p 565p 1.25n)
Rck cks ck 50
Rckb ckbs ckb 50

* reset, released at 4.6875 ns in the middle of a ck low phase and asserted
* again at 85.5 ns, while q is high in word 14
* The first ck rising edge after the release is 5.0 ns (R0). wclk then falls
* after the ck falling edge at R0 + 2.5 tCK (8.125 ns) and first rises after
* the one at R0 + 4.5 tCK (10.625 ns), which captures word 0.
Vrst rstbs 0 pwl(0 0 4.6575n 0 4.7175n {vdd} 85.47n {vdd} 85.53n 0)
Rrst rstbs rstb 200

* data words, changed 1 ns after each ck falling edge that makes wclk fall
* Word k is set at 9.125 + 5k ns and captured at 10.625 + 5k ns. Words 0 to 9
* carry 80 bits of PRBS7 (x^7 + x^6 + 1, seed all ones, oldest register bit
* first), words 10 to 13 carry 1,0,1,0,1,0,1,0 and word 14 is all ones for
* the reset check. d0 leaves first.
Vd0 d0s 0 pwl(0 0 9.125n 0 9.185n {vdd} 14.125n {vdd} 14.185n 0 29.125n 0 29.185n {vdd} 34.125n {vdd} 34.185n 0 39.125n 0 39.185n {vdd} 49.125n {vdd} 49.185n 0 59.125n 0 59.185n {vdd})
Vd1 d1s 0 pwl(0 0 9.125n 0 9.185n {vdd} 14.125n {vdd} 14.185n 0 24.125n 0 24.185n {vdd} 49.125n {vdd} 49.185n 0 54.125n 0 54.185n {vdd} 59.125n {vdd} 59.185n 0 79.125n 0 79.185n {vdd})
Vd2 d2s 0 pwl(0 0 9.125n 0 9.185n {vdd} 14.125n {vdd} 14.185n 0 29.125n 0 29.185n {vdd} 34.125n {vdd} 34.185n 0 44.125n 0 44.185n {vdd} 49.125n {vdd} 49.185n 0 59.125n 0 59.185n {vdd})
Vd3 d3s 0 pwl(0 0 9.125n 0 9.185n {vdd} 14.125n {vdd} 14.185n 0 19.125n 0 19.185n {vdd} 29.125n {vdd} 29.185n 0 34.125n 0 34.185n {vdd} 54.125n {vdd} 54.185n 0 79.125n 0 79.185n {vdd})
Vd4 d4s 0 pwl(0 0 9.125n 0 9.185n {vdd} 14.125n {vdd} 14.185n 0 19.125n 0 19.185n {vdd} 24.125n {vdd} 24.185n 0 34.125n 0 34.185n {vdd} 39.125n {vdd} 39.185n 0 44.125n 0 44.185n {vdd})
Vd5 d5s 0 pwl(0 0 9.125n 0 9.185n {vdd} 19.125n {vdd} 19.185n 0 29.125n 0 29.185n {vdd} 34.125n {vdd} 34.185n 0 39.125n 0 39.185n {vdd} 44.125n {vdd} 44.185n 0 49.125n 0 49.185n {vdd} 54.125n {vdd} 54.185n 0 79.125n 0 79.185n {vdd})
Vd6 d6s 0 pwl(0 0 9.125n 0 9.185n {vdd} 14.125n {vdd} 14.185n 0 44.125n 0 44.185n {vdd} 49.125n {vdd} 49.185n 0 59.125n 0 59.185n {vdd})
Vd7 d7s 0 pwl(0 0 24.125n 0 24.185n {vdd} 29.125n {vdd} 29.185n 0 34.125n 0 34.185n {vdd} 39.125n {vdd} 39.185n 0 54.125n 0 54.185n {vdd} 59.125n {vdd} 59.185n 0 79.125n 0 79.185n {vdd})
Rd0 d0s d0 200
Rd1 d1s d1 200
Rd2 d2s d2 200
Rd3 d3s d3 200
Rd4 d4s d4 200
Rd5 d5s d5 200
Rd6 d6s d6 200
Rd7 d7s d7 200

Xdut vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb wclk q qb txser

* next stages: a driver on each output as for the strobe pair, enabled,
* codes 32, all units on, each pad into 48 ohm
Vvddd vddd 0 {vdd}
Vvddq vddq 0 {vddq}
Xdrvq vddd vddq 0 q vddd 0 0 0 0 0 0 vddd 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd padq lvstl_drv
Xdrvqb vddd vddq 0 qb vddd 0 0 0 0 0 0 vddd 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd padqb lvstl_drv
Rpadq padq 0 48
Rpadqb padqb 0 48

* wclk load, estimated: ser16to8 clock input and route
Cwclk wclk 0 20f

.control
set noaskquit
tran 1p 88.7n 0 10p
linearize v(vdd) v(q) v(qb) v(ck) v(ckb) i(vvdd) i(vck) i(vckb) i(vd0)

let h = 1e-12
let ui = 625e-12
let tck = 1.25e-9
let supply = v(vdd)[0]
let half = supply/2
let release = 4.6875e-9
let r0 = 5e-9
let launch0 = 14.375e-9

* bit check
* Eight zero bits ahead of bit 0, then 80 PRBS7 bits and 32 bits of 1010,
* each sampled 460 ps after the ck edge that launches it, on q and on qb.
* Only the data bits count in bits. A wrong lead-in zero counts as an error,
* and so does each output that is wrong in a bit.
compose expect values 0 0 0 0 0 0 0 0
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
+ 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
+ 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let slots = length(expect)
let bits = slots - 8
let bit_errors = 0
let j = 0
while j < slots
  let at = floor((launch0 + (j - 8)*ui + 460e-12)/h)
  let got = v(q)[at] gt half
  let gotb = v(qb)[at] gt half
  let bit_errors = bit_errors + abs(got - expect[j]) + abs(gotb - 1 + expect[j])
  let j = j + 1
end

* edges of the 1010 section, bits 84 to 99
* tq is taken from the ck pair crossing at the pins to q at mid-supply,
* over eight rising and eight falling edges.
let tq_sum = 0
let tq_count = 0
let high_sum = 0
let low_sum = 0
let skew_max = 0
let cross_max = 0
let missing = 0
let i = 84
while i < 100
  let edge = launch0 + i*ui
  let a = floor(edge/h)
  let rising = 1 - (i - 2*floor(i/2))
  let sense = 2*rising - 1

  * ck pair crossing at the pins that launches the edge
  let w = sense*(v(ckb)[a - 100, a + 100] - v(ck)[a - 100, a + 100])
  let n = length(w)
  let hit = (w[0, n - 2] lt 0)*(w[1, n - 1] ge 0)
  let k = vecmax(hit*vector(n - 1))
  let missing = missing + (vecmax(hit) lt 1)
  let t_ck = (a - 100 + k + w[k]/(w[k] - w[k + 1]))*h

  * q crossing
  let w = sense*(v(q)[a, a + 600] - half)
  let n = length(w)
  let hit = (w[0, n - 2] lt 0)*(w[1, n - 1] ge 0)
  let k = vecmax(hit*vector(n - 1))
  let missing = missing + (vecmax(hit) lt 1)
  let t_q = (a + k + w[k]/(w[k] - w[k + 1]))*h

  * qb crossing
  let w = sense*(half - v(qb)[a, a + 600])
  let n = length(w)
  let hit = (w[0, n - 2] lt 0)*(w[1, n - 1] ge 0)
  let k = vecmax(hit*vector(n - 1))
  let missing = missing + (vecmax(hit) lt 1)
  let t_qb = (a + k + w[k]/(w[k] - w[k + 1]))*h

  * q against qb crossing level
  let w = sense*(v(q)[a, a + 600] - v(qb)[a, a + 600])
  let n = length(w)
  let hit = (w[0, n - 2] lt 0)*(w[1, n - 1] ge 0)
  let k = vecmax(hit*vector(n - 1))
  let missing = missing + (vecmax(hit) lt 1)
  let f = w[k]/(w[k] - w[k + 1])
  let v_cross = v(q)[a + k] + f*(v(q)[a + k + 1] - v(q)[a + k])

  let tq_sum = tq_sum + t_q - t_ck
  let tq_count = tq_count + 1
  let skew_max = max(skew_max, abs(t_q - t_qb))
  let cross_max = max(cross_max, abs(v_cross - half))
  if i gt 84
    let high_sum = high_sum + (1 - rising)*(t_q - t_last)
    let low_sum = low_sum + rising*(t_q - t_last)
  end
  let t_last = t_q
  let i = i + 1
end

* 15 widths: eight high bits, each ending on a fall, and seven low bits
* dcd_ui is the high width less the low width, over one UI.
let t_high = high_sum/8
let t_low = low_sum/7
let dcd_ui = abs(t_high - t_low)/ui
let high_ps = 1e12*t_high
let low_ps = 1e12*t_low
let tq_ps = 1e12*tq_sum/tq_count
let skew_q_qb_ps = 1e12*skew_max
let cross_offset_mv = 1000*cross_max

* latency: ck cycles from R0 to the ck edge that launches bit 0, and the time from the release to bit 0
let w = v(q)[floor(r0/h), floor((launch0 + ui)/h)] - half
let n = length(w)
let hit = (w[0, n - 2] lt 0)*(w[1, n - 1] ge 0)
let k = vecmin(hit*vector(n - 1) + (1 - hit)*(n - 2))
let missing = missing + (vecmax(hit) lt 1)
let t_first = r0 + (k + w[k]/(w[k] - w[k + 1]))*h
let latency_ck = floor((t_first - r0)/(tck/2))/2
let latency_ns = 1e9*(t_first - release)

* reset assert: q falls at once and stays low, qb high, where word 14 would send ones
let assert_at = 85.5e-9
let w = half - v(q)[floor(assert_at/h), floor((assert_at + 3e-9)/h)]
let n = length(w)
let hit = (w[0, n - 2] lt 0)*(w[1, n - 1] ge 0)
let k = vecmin(hit*vector(n - 1) + (1 - hit)*(n - 2))
let missing = missing + (vecmax(hit) lt 1)
let reset_ps = 1e12*(k + w[k]/(w[k] - w[k + 1]))*h
let j = 116
while j < 120
  let at = floor((launch0 + j*ui + 460e-12)/h)
  let bit_errors = bit_errors + (v(q)[at] gt half) + (v(qb)[at] lt half)
  let j = j + 2
end

* supply current over the 80 PRBS bits, 40 ck cycles
let ivdd_ma = -1000*mean(i(vvdd)[floor(launch0/h), floor((launch0 + 80*ui)/h) - 1])

* input capacitance from the charge over one rising edge (ck at 30 ns, ckb at 30.625 ns, d0 at 29.125 ns)
let charge = i(vck)[floor(29.9e-9/h), floor(30.4e-9/h)]
let cin_ck_ff = -1e15*h*mean(charge)*length(charge)/supply
let charge = i(vckb)[floor(30.525e-9/h), floor(31.025e-9/h)]
let cin_ckb_ff = -1e15*h*mean(charge)*length(charge)/supply
let charge = i(vd0)[floor(29.0e-9/h), floor(30.0e-9/h)]
let cin_d_ff = -1e15*h*mean(charge)*length(charge)/supply

let bit_errors = bit_errors + 1000*missing
echo "bit_errors = $&bit_errors"
echo "bits = $&bits"
echo "dcd_ui = $&dcd_ui"
echo "high_ps = $&high_ps"
echo "low_ps = $&low_ps"
echo "latency_ck = $&latency_ck"
echo "latency_ns = $&latency_ns"
echo "tq_ps = $&tq_ps"
echo "skew_q_qb_ps = $&skew_q_qb_ps"
echo "cross_offset_mv = $&cross_offset_mv"
echo "reset_ps = $&reset_ps"
echo "ivdd_ma = $&ivdd_ma"
echo "cin_ck_ff = $&cin_ck_ff"
echo "cin_ckb_ff = $&cin_ckb_ff"
echo "cin_d_ff = $&cin_d_ff"
.endc
.end
