DQS delay line, every code from 0 to 127
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/dqs_dly.spice"
.include "../cells/sa_latch.spice"
.csparam vsup={vdd}

* supplies, the line on its own source for its current
Vdd vdd 0 {vdd}
Vline vline 0 {vdd}

* 800 MHz strobe, 50 ps edges behind 100 ohm, then an inverter pair like the AF-CTLE output
Vsrc src 0 pulse(0 {vdd} 20p 50p 50p 575p 1.25n)
Rsrc src s0 100
Xdrv1 s1 s0 vdd 0 bench_inv wn=1 wp=2
Xdrv2 in s1 vdd 0 bench_inv wn=4 wp=8

* code, CMOS levels behind 1 kohm, set by the control block
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Rd0 d0 dl0 1k
Rd1 d1 dl1 1k
Rd2 d2 dl2 1k
Rd3 d3 dl3 1k
Rd4 d4 dl4 1k
Rd5 d5 dl5 1k
Rd6 d6 dl6 1k

Xdut vline 0 in dl0 dl1 dl2 dl3 dl4 dl5 dl6 clk clkb dqs_dly

* loads: a sampler on each output, its inputs held 40 mV apart behind an estimated
* 1 kohm AF-CTLE output
Vcmp inps 0 1.02
Vcmn inns 0 0.98
Rcmp inps inp 1k
Rcmn inns inn 1k
Xrise vdd 0 inp inn clk qr qbr sa_latch
Xfall vdd 0 inp inn clkb qf qbf sa_latch
* deser4 d input, estimated
Cqr qr 0 5f
Cqf qf 0 5f

* deser4 clock inputs
* Each deser4 meets clk at its 2/4 um input inverter only, so the bench copies that
* inverter with an estimated 35 fF of deser4 clock nets behind it. Two whole deser4
* would triple the run time for the same load on clk.
Xdes1 ckr clk vdd 0 bench_inv wn=2 wp=4
Xdes2 ckf clkb vdd 0 bench_inv wn=2 wp=4
Cdes1 ckr 0 35f
Cdes2 ckf 0 35f

* clock route, estimated
Cwire1 clk 0 10f
Cwire2 clkb 0 10f

.subckt bench_inv y a vdd vss wn=1 wp=2
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bench_inv

.control
set noaskquit
save v(in) v(clk) v(clkb) i(vline)

setplot new
set results = $curplot
let codes = 128
let rise = 0*vector(codes)
let fall = 0*vector(codes)
let supply = 0*vector(codes)
let bad = 0
let level = vsup/2
set half = $&level
set period = 1.25e-9

* Each code gets a short transient from idle. Delays are taken on the second
* rising and falling edges of in, once the line has carried one whole pulse, and
* the window ends 0.1 ns after the longest delay seen so far (after 3 ns for
* code 0), since the delay grows with the code. The current is
* averaged over the period after the first clk edge, when every stage toggles.
* Measures print nothing, so that the figures below are the run's only
* name = number lines. A failed one still reports, and the check after the
* measures keeps its code from counting.
let guess = 3e-9
let code = 0
while code lt codes
  let bit0 = vsup*(code - 2*floor(code/2))
  let bit1 = vsup*(floor(code/2) - 2*floor(code/4))
  let bit2 = vsup*(floor(code/4) - 2*floor(code/8))
  let bit3 = vsup*(floor(code/8) - 2*floor(code/16))
  let bit4 = vsup*(floor(code/16) - 2*floor(code/32))
  let bit5 = vsup*(floor(code/32) - 2*floor(code/64))
  let bit6 = vsup*(floor(code/64) - 2*floor(code/128))
  alter vd0 dc = $&bit0
  alter vd1 dc = $&bit1
  alter vd2 dc = $&bit2
  alter vd3 dc = $&bit3
  alter vd4 dc = $&bit4
  alter vd5 dc = $&bit5
  alter vd6 dc = $&bit6
  let stop = 2.02e-9 + guess + 0.1e-9
  tran 10p $&stop
  set run = $curplot

  let in_first = -1
  let in_rise = -1
  let in_fall = -1
  let clk_rise = -1
  let clk_fall = -1
  let clk_first = -1
  let current = 0
  meas tran in_first when v(in)=$half rise=1 > /dev/null
  meas tran in_rise when v(in)=$half rise=2 > /dev/null
  meas tran in_fall when v(in)=$half fall=2 > /dev/null
  meas tran clk_rise when v(clk)=$half rise=2 > /dev/null
  meas tran clk_fall when v(clk)=$half fall=2 > /dev/null
  meas tran clk_first when v(clk)=$half rise=1 > /dev/null
  meas tran current avg i(vline) from=$&clk_first to=$&clk_rise > /dev/null
  let up = clk_rise - in_rise
  let down = clk_fall - in_fall
  let first = clk_first - in_first

  * every measure must have landed, and clk's first edge must belong to in's first
  let ok = (in_first gt 0) and (in_rise gt in_first) and (in_fall gt 0) and (clk_first gt in_first)
  let ok = ok and (clk_rise gt clk_first) and (up gt 0) and (down gt 0) and (current lt 0)
  let ok = ok and (abs(up - down) lt $period/4) and (abs(first - up) lt $period/4)
  set up = $&up
  set down = $&down
  set current = $&current
  set ok = $&ok

  setplot $results
  let rise[code] = $up
  let fall[code] = $down
  let supply[code] = -($current)
  let bad = bad + 1 - $ok
  let longest = $up + ($down - $up)*($down gt $up)
  let guess = guess + (longest - guess)*((longest gt guess) or (code eq 0))
  destroy $run
  let code = code + 1
end

let delay = (rise + fall)/2
let step = 1e12*(delay[1,127] - delay[0,126])
let step_max_ps = vecmax(step)
let step_min_ps = vecmin(step)
let step_mean_ps = mean(step)
let range_ui = (delay[127] - delay[0])/625e-12
let delay0_ps = 1e12*delay[0]
let rise_fall_max_ps = 1e12*vecmax(abs(rise - fall))
let ivdd_ua = 1e6*vecmax(supply)

* ivdd_ua is the largest over the codes
if bad eq 0
  echo "step_max_ps = $&step_max_ps"
  echo "range_ui = $&range_ui"
  echo "step_min_ps = $&step_min_ps"
  echo "step_mean_ps = $&step_mean_ps"
  echo "delay0_ps = $&delay0_ps"
  echo "rise_fall_max_ps = $&rise_fall_max_ps"
  echo "ivdd_ua = $&ivdd_ua"
else
  echo "Error: $&bad codes gave no valid delay"
end
.endc
.end
