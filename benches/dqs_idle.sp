DQS receiver: 200 ns of noisy idle, then preamble, burst and postamble
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/bias_gen.spice"

* The DQS AF-CTLE runs in hold mode (pol low) at fd = 0 with vs = 3. rstb is
* low for the first nanosecond, then both legs idle at 0 V with noise until
* 202 ns. The strobe then starts with DQS_t low and toggles every 625 ps for
* 2 tCK of preamble, 16 bits and 1.5 tCK of postamble, 22 edges in all, and
* ends low at 216.375 ns.

Vvdd vdd 0 {vdd}

* bias
Ven ens 0 {vdd}
Ren ens en 200
Xbias vdd 0 en ib0 ib ib2 ib3 bias_gen
Cib0 ib0 0 50f
Cib2 ib2 0 50f
Cib3 ib3 0 50f

* strobe at the DRAM with 80 ps edges
* The DRAM's VOH is VDDQ/3 at the pad: 1.1 V behind 40 ohm, the line below
* and the 48 ohm ODT give 0.4 V at VDDQ = 1.2 V, so the source follows VDDQ.
.param vlo=0 vhi={1.1/1.2*vddq}
Vt st 0 pwl(0 0 201.9600n 0 202.0400n {vlo} 202.5850n {vlo} 202.6650n {vhi} 203.2100n {vhi}
+ 203.2900n {vlo} 203.8350n {vlo} 203.9150n {vhi} 204.4600n {vhi} 204.5400n {vlo} 205.0850n {vlo}
+ 205.1650n {vhi} 205.7100n {vhi} 205.7900n {vlo} 206.3350n {vlo} 206.4150n {vhi} 206.9600n {vhi}
+ 207.0400n {vlo} 207.5850n {vlo} 207.6650n {vhi} 208.2100n {vhi} 208.2900n {vlo} 208.8350n {vlo}
+ 208.9150n {vhi} 209.4600n {vhi} 209.5400n {vlo} 210.0850n {vlo} 210.1650n {vhi} 210.7100n {vhi}
+ 210.7900n {vlo} 211.3350n {vlo} 211.4150n {vhi} 211.9600n {vhi} 212.0400n {vlo} 212.5850n {vlo}
+ 212.6650n {vhi} 213.2100n {vhi} 213.2900n {vlo} 213.8350n {vlo} 213.9150n {vhi} 214.4600n {vhi}
+ 214.5400n {vlo} 215.0850n {vlo} 215.1650n {vhi} 215.7100n {vhi} 215.7900n {vlo} 216.3350n {vlo}
+ 216.4150n 0)
Vc sc 0 pwl(0 0 201.9600n 0 202.0400n {vhi} 202.5850n {vhi} 202.6650n {vlo} 203.2100n {vlo}
+ 203.2900n {vhi} 203.8350n {vhi} 203.9150n {vlo} 204.4600n {vlo} 204.5400n {vhi} 205.0850n {vhi}
+ 205.1650n {vlo} 205.7100n {vlo} 205.7900n {vhi} 206.3350n {vhi} 206.4150n {vlo} 206.9600n {vlo}
+ 207.0400n {vhi} 207.5850n {vhi} 207.6650n {vlo} 208.2100n {vlo} 208.2900n {vhi} 208.8350n {vhi}
+ 208.9150n {vlo} 209.4600n {vlo} 209.5400n {vhi} 210.0850n {vhi} 210.1650n {vlo} 210.7100n {vlo}
+ 210.7900n {vhi} 211.3350n {vhi} 211.4150n {vlo} 211.9600n {vlo} 212.0400n {vhi} 212.5850n {vhi}
+ 212.6650n {vlo} 213.2100n {vlo} 213.2900n {vhi} 213.8350n {vhi} 213.9150n {vlo} 214.4600n {vlo}
+ 214.5400n {vhi} 215.0850n {vhi} 215.1650n {vlo} 215.7100n {vlo} 215.7900n {vhi} 216.3350n {vhi}
+ 216.4150n 0)

* noise, differential, 30 mV peak at the pads
* 100 tones every 20 MHz up to 2 GHz with Schroeder phases -pi k (k - 1)/100.
* It is a fixed function of time, so every run and every sample sees the same
* noise. It enters both pads as opposite currents, whose amplitude is set for
* 30 mV peak of pad difference at tt (noise_peak_mv prints it).
Bnoise noise 0 v = (cos(1*1.2566371e8*time+0.0000)+cos(2*1.2566371e8*time+6.2204)+cos(3*1.2566371e8*time+6.0947)+
+ cos(4*1.2566371e8*time+5.9062)+cos(5*1.2566371e8*time+5.6549)+cos(6*1.2566371e8*time+5.3407)+cos(7*1.2566371e8*time+4.9637)+
+ cos(8*1.2566371e8*time+4.5239)+cos(9*1.2566371e8*time+4.0212)+cos(10*1.2566371e8*time+3.4558)+cos(11*1.2566371e8*time+2.8274)+
+ cos(12*1.2566371e8*time+2.1363)+cos(13*1.2566371e8*time+1.3823)+cos(14*1.2566371e8*time+0.5655)+cos(15*1.2566371e8*time+5.9690)+
+ cos(16*1.2566371e8*time+5.0265)+cos(17*1.2566371e8*time+4.0212)+cos(18*1.2566371e8*time+2.9531)+cos(19*1.2566371e8*time+1.8221)+
+ cos(20*1.2566371e8*time+0.6283)+cos(21*1.2566371e8*time+5.6549)+cos(22*1.2566371e8*time+4.3354)+cos(23*1.2566371e8*time+2.9531)+
+ cos(24*1.2566371e8*time+1.5080)+cos(25*1.2566371e8*time+0.0000)+cos(26*1.2566371e8*time+4.7124)+cos(27*1.2566371e8*time+3.0788)+
+ cos(28*1.2566371e8*time+1.3823)+cos(29*1.2566371e8*time+5.9062)+cos(30*1.2566371e8*time+4.0841)+cos(31*1.2566371e8*time+2.1991)+
+ cos(32*1.2566371e8*time+0.2513)+cos(33*1.2566371e8*time+4.5239)+cos(34*1.2566371e8*time+2.4504)+cos(35*1.2566371e8*time+0.3142)+
+ cos(36*1.2566371e8*time+4.3982)+cos(37*1.2566371e8*time+2.1363)+cos(38*1.2566371e8*time+6.0947)+cos(39*1.2566371e8*time+3.7071)+
+ cos(40*1.2566371e8*time+1.2566)+cos(41*1.2566371e8*time+5.0265)+cos(42*1.2566371e8*time+2.4504)+cos(43*1.2566371e8*time+6.0947)+
+ cos(44*1.2566371e8*time+3.3929)+cos(45*1.2566371e8*time+0.6283)+cos(46*1.2566371e8*time+4.0841)+cos(47*1.2566371e8*time+1.1938)+
+ cos(48*1.2566371e8*time+4.5239)+cos(49*1.2566371e8*time+1.5080)+cos(50*1.2566371e8*time+4.7124)+cos(51*1.2566371e8*time+1.5708)+
+ cos(52*1.2566371e8*time+4.6496)+cos(53*1.2566371e8*time+1.3823)+cos(54*1.2566371e8*time+4.3354)+cos(55*1.2566371e8*time+0.9425)+
+ cos(56*1.2566371e8*time+3.7699)+cos(57*1.2566371e8*time+0.2513)+cos(58*1.2566371e8*time+2.9531)+cos(59*1.2566371e8*time+5.5920)+
+ cos(60*1.2566371e8*time+1.8850)+cos(61*1.2566371e8*time+4.3982)+cos(62*1.2566371e8*time+0.5655)+cos(63*1.2566371e8*time+2.9531)+
+ cos(64*1.2566371e8*time+5.2779)+cos(65*1.2566371e8*time+1.2566)+cos(66*1.2566371e8*time+3.4558)+cos(67*1.2566371e8*time+5.5920)+
+ cos(68*1.2566371e8*time+1.3823)+cos(69*1.2566371e8*time+3.3929)+cos(70*1.2566371e8*time+5.3407)+cos(71*1.2566371e8*time+0.9425)+
+ cos(72*1.2566371e8*time+2.7646)+cos(73*1.2566371e8*time+4.5239)+cos(74*1.2566371e8*time+6.2204)+cos(75*1.2566371e8*time+1.5708)+
+ cos(76*1.2566371e8*time+3.1416)+cos(77*1.2566371e8*time+4.6496)+cos(78*1.2566371e8*time+6.0947)+cos(79*1.2566371e8*time+1.1938)+
+ cos(80*1.2566371e8*time+2.5133)+cos(81*1.2566371e8*time+3.7699)+cos(82*1.2566371e8*time+4.9637)+cos(83*1.2566371e8*time+6.0947)+
+ cos(84*1.2566371e8*time+0.8796)+cos(85*1.2566371e8*time+1.8850)+cos(86*1.2566371e8*time+2.8274)+cos(87*1.2566371e8*time+3.7071)+
+ cos(88*1.2566371e8*time+4.5239)+cos(89*1.2566371e8*time+5.2779)+cos(90*1.2566371e8*time+5.9690)+cos(91*1.2566371e8*time+0.3142)+
+ cos(92*1.2566371e8*time+0.8796)+cos(93*1.2566371e8*time+1.3823)+cos(94*1.2566371e8*time+1.8221)+cos(95*1.2566371e8*time+2.1991)+
+ cos(96*1.2566371e8*time+2.5133)+cos(97*1.2566371e8*time+2.7646)+cos(98*1.2566371e8*time+2.9531)+cos(99*1.2566371e8*time+3.0788)+
+ cos(100*1.2566371e8*time+3.1416))

* drivers: 40 ohm behind each leg, three RC sections that lose 5.9 dB at
* 800 MHz against DC, 200 fF of pad and the 48 ohm ODT
Rt st t0 40
Rt1 t0 t1 15
Ct1 t1 0 4p
Rt2 t1 t2 15
Ct2 t2 0 4p
Rt3 t2 padt 15
Ct3 padt 0 4p
Cpadt padt 0 200f
Rodtt padt 0 48
Rc sc c0 40
Rc1 c0 c1 15
Cc1 c1 0 4p
Rc2 c1 c2 15
Cc2 c2 0 4p
Rc3 c2 padc 15
Cc3 padc 0 4p
Cpadc padc 0 200f
Rodtc padc 0 48
Bnt 0 padt i = {inoise}*v(noise)
Bnc padc 0 i = {inoise}*v(noise)
.param inoise=47.5u

* reset, released at 1 ns
Vrst rsts 0 pwl(0 0 0.975n 0 1.025n {vdd})
Rrst rsts rstb 200

Xdut vdd 0 padt padc outp outn y yb vdd 0 vdd vdd 0 0 0 0 0 rstb ib afctle

* loads, estimated: outp and outn feed nothing on DQS, and y drives the input
* inverter of dqs_dly (Wn 1, Wp 2.3) and its route. The delay line itself is
* left out to keep this bench short, since 60 runs of it are part of CI.
Coutp outp 0 5f
Coutn outn 0 5f
Cy y 0 10f
Cyb yb 0 5f

.tran 10p 220n 0 40p

.control
* made before the first analysis, so they stay visible in later plots
* Every figure and every measure starts at a failing value, because a failed
* meas keeps the value it had and the figure would then pass unseen.
let edges = 1000
let missed_edges = 1000
let idle_margin_mv = -1000
let post_margin_mv = -1000
let noise_peak_mv = -1
let y_delay_ps = -1
let out_max = 1
let post_max = 1
let noise_max = 0
let noise_min = 0

run
let dpad = v(padt) - v(padc)
let dout = v(outp) - v(outn)

* idle, 2 to 201.9 ns: the closest approach of the output to its threshold
* (positive while y holds low) and the noise that reached the pads
meas tran out_max max dout from=2n to=201.9n
meas tran noise_max max dpad from=2n to=201.9n
meas tran noise_min min dpad from=2n to=201.9n
let idle_margin_mv = -1000*out_max
let noise_peak_mv = 1000*noise_max
if -noise_min > noise_max
  let noise_peak_mv = -1000*noise_min
end

* y as a bit on a 10 ps grid, where an edge is a change between neighbours
linearize v(y) v(vdd) dout
let ybit = v(y) gt 0.5*v(vdd)
let n = length(ybit)
if n < 22000
  echo "error: y was not sampled on the 10 ps grid, no figures"
  quit 1
end
let change = abs(ybit[1, n - 1] - ybit[0, n - 2])
* change[k] is the step from 10k to 10(k + 1) ps
let idle_first = 200
let idle_last = 20189
let edges = length(change[idle_first, idle_last])*mean(change[idle_first, idle_last])

* burst: the first rise of y after the first strobe edge (at 202.625 ns)
* sets the delay, and every strobe edge gets a window of a UI centred on
* that delay. A window must hold exactly one edge of y and end at the
* strobe's level, and the time after the last window must hold none.
let delay_steps = -1
let k = 20263
while k < 20563
  if ybit[k] gt 0.5
    let delay_steps = k - 20262.5
    let k = 20563
  end
  let k = k + 1
end
if delay_steps < 0
  echo "error: y never rose after the first strobe edge"
  echo "edges = $&edges"
  echo "missed_edges = $&missed_edges"
  quit 1
end
let missed = 0
let edge = 0
while edge < 22
  let first = floor(20262.5 + 62.5*edge + delay_steps - 31)
  let last = first + 61
  let count = 62*mean(change[first, last])
  let missed = missed + abs(count - 1)
  let want = 1 - (edge - 2*floor(edge/2))
  if ybit[last + 1] ne want
    let missed = missed + 1
  end
  let edge = edge + 1
end
let first = last + 1
let last = n - 2
let missed = missed + length(change[first, last])*mean(change[first, last])
let missed_edges = missed

* return to idle: the closest approach of the output to its threshold from
* the end of the last window, where the CTLE overshoots the legs' fall to 0 V
let post_max = vecmax(dout[first, last])
let post_margin_mv = -1000*post_max
let y_delay_ps = 10*delay_steps

echo "edges = $&edges"
echo "missed_edges = $&missed_edges"
echo "idle_margin_mv = $&idle_margin_mv"
echo "post_margin_mv = $&post_margin_mv"
echo "noise_peak_mv = $&noise_peak_mv"
echo "y_delay_ps = $&y_delay_ps"
.endc

.end
