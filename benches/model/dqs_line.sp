Model characterisation: DQS delay line at every code, both edges
.include "setup.spice"
.csparam vsup={vdd}

* Each code gets a short transient from idle with two strobe pulses, and the delays are taken
* on the second rising and falling edges, once the line has carried one whole pulse. The
* strobe comes from a 50 ps source behind 100 ohm through an inverter pair sized like the
* AF-CTLE's y output; the absolute delay through the AF-CTLE comes from the front-end run.

Vdd vdd 0 {vdd}
Vline vline 0 {vdd}

Vsrc src 0 pulse(0 {vdd} 20p 50p 50p 575p 1.25n 2)
Rsrc src s0 100
Xdrv1 s1 s0 vdd 0 line_inv wn=1 wp=2
Xdrv2 in s1 vdd 0 line_inv wn=1 wp=2
Cin in 0 15f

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
Cclk clk 0 15f
Cclkb clkb 0 15f

* loads: a sampler and the clock input of a deser4 on each output
Vcmp inps 0 1.02
Vcmn inns 0 0.98
Rcmp inps inp 1k
Rcmn inns inn 1k
Xrise vdd 0 inp inn clk qr qbr sa_latch
Xfall vdd 0 inp inn clkb qf qbf sa_latch
Cqr qr 0 5f
Cqf qf 0 5f
Xdes1 ckr clk vdd 0 line_inv wn=2 wp=4
Xdes2 ckf clkb vdd 0 line_inv wn=2 wp=4
Cdes1 ckr 0 35f
Cdes2 ckf 0 35f

.subckt line_inv y a vdd vss wn=1 wp=2
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends line_inv

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(in) v(clk) v(clkb)
setplot new
set results = $curplot
let codes = 128
let code = vector(codes)
let rise = vector(codes)
let fall = vector(codes)
let found = vector(codes)
let half = vsup/2
set half = $&half

* The window ends 0.3 ns after the longest delay so far, which grows with the code. A
* failed measure leaves found at 0 for its code, and the characterisation refuses it.
let guess = 1.5e-9
let k = 0
while k lt codes
  let bit0 = vsup*(k - 2*floor(k/2))
  let bit1 = vsup*(floor(k/2) - 2*floor(k/4))
  let bit2 = vsup*(floor(k/4) - 2*floor(k/8))
  let bit3 = vsup*(floor(k/8) - 2*floor(k/16))
  let bit4 = vsup*(floor(k/16) - 2*floor(k/32))
  let bit5 = vsup*(floor(k/32) - 2*floor(k/64))
  let bit6 = vsup*floor(k/64)
  alter vd0 dc = $&bit0
  alter vd1 dc = $&bit1
  alter vd2 dc = $&bit2
  alter vd3 dc = $&bit3
  alter vd4 dc = $&bit4
  alter vd5 dc = $&bit5
  alter vd6 dc = $&bit6
  let stop = 1.95e-9 + guess + 0.3e-9
  tran 10p $&stop 0 20p
  set run = $curplot
  let in_rise = -1
  let in_fall = -1
  let clk_rise = -1
  let clkb_rise = -1
  meas tran in_rise when v(in)=$half rise=2 > /dev/null
  meas tran in_fall when v(in)=$half fall=2 > /dev/null
  meas tran clk_rise when v(clk)=$half rise=2 > /dev/null
  meas tran clkb_rise when v(clkb)=$half rise=2 > /dev/null
  let up = clk_rise - in_rise
  let down = clkb_rise - in_fall
  let ok = (in_rise gt 0) and (in_fall gt 0) and (up gt 0) and (down gt 0)
  set up = $&up
  set down = $&down
  set ok = $&ok
  setplot $results
  let code[k] = k
  let rise[k] = $up
  let fall[k] = $down
  let found[k] = $ok
  let longest = max($up, $down)
  let guess = max(guess, longest)
  destroy $run
  let k = k + 1
end
setscale code
wrdata dqs_line.txt rise fall found
.endc
.end
