DQS receiver edge timing over a burst after 20 ns of idle
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/bias_gen.spice"
.include "../cells/dqs_dly.spice"
.include "../cells/sa_latch.spice"

* The idle carries no noise, because the figures are the receiver's
* systematic edge errors. dqs_idle judges the edges under noise.

Vvdd vdd 0 {vdd}

* bias
Ven ens 0 {vdd}
Ren ens en 200
Xbias vdd 0 en ib0 ib ib2 ib3 bias_gen
Cib0 ib0 0 50f
Cib2 ib2 0 50f
Cib3 ib3 0 50f

* strobe at the DRAM with 80 ps edges
* Both legs idle at 0 V until 20 ns. The strobe then starts with DQS_t low
* and toggles every 625 ps: edges 0 to 2 are the preamble (2 tCK), edges 3
* to 34 the 32 data bits from 22.5 ns, and edges 35 to 37 the postamble
* (1.5 tCK). Both legs fall to 0 V at 44.375 ns.
* The DRAM's VOH is VDDQ/3 at the pad: 1.1 V behind 40 ohm, the line and the
* 48 ohm ODT give 0.4 V at VDDQ = 1.2 V, so the source follows VDDQ.
.param vhi={1.1/1.2*vddq}
Vt st 0 pwl(0 0 20.5850n 0 20.6650n {vhi} 21.2100n {vhi} 21.2900n 0 21.8350n 0 21.9150n {vhi}
+ 22.4600n {vhi} 22.5400n 0 23.0850n 0 23.1650n {vhi} 23.7100n {vhi} 23.7900n 0 24.3350n 0
+ 24.4150n {vhi} 24.9600n {vhi} 25.0400n 0 25.5850n 0 25.6650n {vhi} 26.2100n {vhi} 26.2900n 0
+ 26.8350n 0 26.9150n {vhi} 27.4600n {vhi} 27.5400n 0 28.0850n 0 28.1650n {vhi} 28.7100n {vhi}
+ 28.7900n 0 29.3350n 0 29.4150n {vhi} 29.9600n {vhi} 30.0400n 0 30.5850n 0 30.6650n {vhi}
+ 31.2100n {vhi} 31.2900n 0 31.8350n 0 31.9150n {vhi} 32.4600n {vhi} 32.5400n 0 33.0850n 0
+ 33.1650n {vhi} 33.7100n {vhi} 33.7900n 0 34.3350n 0 34.4150n {vhi} 34.9600n {vhi} 35.0400n 0
+ 35.5850n 0 35.6650n {vhi} 36.2100n {vhi} 36.2900n 0 36.8350n 0 36.9150n {vhi} 37.4600n {vhi}
+ 37.5400n 0 38.0850n 0 38.1650n {vhi} 38.7100n {vhi} 38.7900n 0 39.3350n 0 39.4150n {vhi}
+ 39.9600n {vhi} 40.0400n 0 40.5850n 0 40.6650n {vhi} 41.2100n {vhi} 41.2900n 0 41.8350n 0
+ 41.9150n {vhi} 42.4600n {vhi} 42.5400n 0 43.0850n 0 43.1650n {vhi} 43.7100n {vhi} 43.7900n 0
+ 44.3350n 0 44.4150n 0)
Vc sc 0 pwl(0 0 19.9600n 0 20.0400n {vhi} 20.5850n {vhi} 20.6650n 0 21.2100n 0 21.2900n {vhi}
+ 21.8350n {vhi} 21.9150n 0 22.4600n 0 22.5400n {vhi} 23.0850n {vhi} 23.1650n 0 23.7100n 0
+ 23.7900n {vhi} 24.3350n {vhi} 24.4150n 0 24.9600n 0 25.0400n {vhi} 25.5850n {vhi} 25.6650n 0
+ 26.2100n 0 26.2900n {vhi} 26.8350n {vhi} 26.9150n 0 27.4600n 0 27.5400n {vhi} 28.0850n {vhi}
+ 28.1650n 0 28.7100n 0 28.7900n {vhi} 29.3350n {vhi} 29.4150n 0 29.9600n 0 30.0400n {vhi}
+ 30.5850n {vhi} 30.6650n 0 31.2100n 0 31.2900n {vhi} 31.8350n {vhi} 31.9150n 0 32.4600n 0
+ 32.5400n {vhi} 33.0850n {vhi} 33.1650n 0 33.7100n 0 33.7900n {vhi} 34.3350n {vhi} 34.4150n 0
+ 34.9600n 0 35.0400n {vhi} 35.5850n {vhi} 35.6650n 0 36.2100n 0 36.2900n {vhi} 36.8350n {vhi}
+ 36.9150n 0 37.4600n 0 37.5400n {vhi} 38.0850n {vhi} 38.1650n 0 38.7100n 0 38.7900n {vhi}
+ 39.3350n {vhi} 39.4150n 0 39.9600n 0 40.0400n {vhi} 40.5850n {vhi} 40.6650n 0 41.2100n 0
+ 41.2900n {vhi} 41.8350n {vhi} 41.9150n 0 42.4600n 0 42.5400n {vhi} 43.0850n {vhi} 43.1650n 0
+ 43.7100n 0 43.7900n {vhi} 44.3350n {vhi} 44.4150n 0)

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

* reset, released at 1 ns
Vrst rsts 0 pwl(0 0 0.975n 0 1.025n {vdd})
Rrst rsts rstb 200

* hold mode (pol low), vs = 3, fd = 0
Xdut vdd 0 padt padc outp outn y yb vdd 0 vdd vdd 0 0 0 0 0 rstb ib afctle

* loads as in the slice: outp and outn feed nothing on DQS, and y drives the
* delay line at code 64, whose clocks drive the two samplers
Coutp outp 0 10f
Coutn outn 0 10f
Cy y 0 15f
Cyb yb 0 5f
Xdly vdd 0 y 0 0 0 0 0 0 vdd clk clkb dqs_dly
Cclk clk 0 15f
Cclkb clkb 0 15f
Xsarise vdd 0 sp sn clk rise riseb sa_latch
Xsafall vdd 0 sp sn clkb fall fallb sa_latch

* sampler inputs, 40 mV apart
Vsp sp 0 1.02
Vsn sn 0 0.98

* deser4 loads, estimated: one clock inverter of Wn 2, Wp 4 on each clock
* and one data input on each sampler output
Cdclk clk 0 10f
Cdclkb clkb 0 10f
Crise rise 0 5f
Criseb riseb 0 5f
Cfall fall 0 5f
Cfallb fallb 0 5f

.options klu
.tran 5p 46n 0 20p

.control
* Every figure starts at a failing value, because a failed meas keeps the
* value it had and the figure would then pass unseen.
let spread_ps = 1000
let skew_ps = 1000
let settle_ps = 1000
let first_error_ps = 1000
let rise_ps = -1
let fall_ps = -1
let tail_node_min_mv = -1000
let t_pad = 0
let t_y = 0
let idle_edges = 1000
let burst_edges = 0
save all

run
let dpad = v(padt) - v(padc)
let ylevel = v(y) - 0.5*v(vdd)

* edges of y: none from 2 ns to the first strobe edge, one for each strobe
* edge after it
let ybit = v(y) gt 0.5*v(vdd)
let n = length(ybit)
let change = abs(ybit[1, n - 1] - ybit[0, n - 2])
let after = time[1, n - 1] gt 20.3n
let before = (time[1, n - 1] gt 2n) - after
let idle_edges = mean(change*before)*(n - 1)
let burst_edges = mean(change*after)*(n - 1)
if idle_edges > 0.5 or abs(burst_edges - 38) > 0.5
  echo "error: y made $&idle_edges edges in the idle and $&burst_edges over the burst, 0 and 38 expected"
  quit 1
end

* delay of each edge of y from the pads' crossing
let delay = vector(38)*0
let failures = 0
let edge = 0
while edge < 38
  let count = floor(edge/2) + 1
  let t_pad = 0
  let t_y = 0
  if edge - 2*floor(edge/2) < 0.5
    meas tran t_pad when dpad=0 rise=$&count from=20.3n
    meas tran t_y when ylevel=0 rise=$&count from=20.3n
  else
    meas tran t_pad when dpad=0 fall=$&count from=20.3n
    meas tran t_y when ylevel=0 fall=$&count from=20.3n
  end
  if t_pad = 0 or t_y = 0
    let failures = failures + 1
  end
  let delay[edge] = (t_y - t_pad)/1p
  let edge = edge + 1
end
if failures > 0
  echo "error: $&failures edges of y or the pads were not found"
  quit 1
end

* data edges 3 to 34, falls on odd edges and rises on even ones
* Settled means the last four of each direction, and settle_ps compares them
* with the four before.
let rise_ps = (delay[28] + delay[30] + delay[32] + delay[34])/4
let fall_ps = (delay[27] + delay[29] + delay[31] + delay[33])/4
let rise_before = (delay[20] + delay[22] + delay[24] + delay[26])/4
let fall_before = (delay[19] + delay[21] + delay[23] + delay[25])/4
let settle_ps = abs(rise_ps - rise_before)
if abs(fall_ps - fall_before) > settle_ps
  let settle_ps = abs(fall_ps - fall_before)
end
let skew_ps = rise_ps - fall_ps
let first_error_ps = delay[3] - fall_ps
let spread_ps = 0
let edge = 3
while edge < 35
  let error = delay[edge] - rise_ps
  if edge - 2*floor(edge/2) > 0.5
    let error = delay[edge] - fall_ps
  end
  if abs(error) > spread_ps
    let spread_ps = abs(error)
  end
  let edge = edge + 1
end

* comparator tail node, lowest over idle and burst
* The drawn cell's devices are renumbered, so the tail's own vdsat can't be read.
let window = (time gt 2n) * (time lt 44.4n)
let tail_node_min_mv = 1000*vecmin(v(xdut.kt) + 10*(1 - window))

echo "spread_ps = $&spread_ps"
echo "skew_ps = $&skew_ps"
echo "settle_ps = $&settle_ps"
echo "first_error_ps = $&first_error_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "tail_node_min_mv = $&tail_node_min_mv"
echo "delays of edges 0 to 37 in ps: $&delay"
.endc

.end
