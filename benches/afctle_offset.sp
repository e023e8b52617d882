AF-CTLE input-referred offset of the loop decision, afen low
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/bias_gen.spice"

* The pad difference ramps slowly up and down through zero, first about 0 V
* as in the DQS idle and then about VDDQ/6 as on DQ. With afen low the loop
* adds no offset, so the mean of the pad difference at the rising and the
* falling edge of y is the offset of the decision, and the ramp's own lag
* drops out of it.

Vvdd vdd 0 {vdd}

* bias, three spare sinks
Ven ens 0 {vdd}
Ren ens en 200
Xbias vdd 0 en ib ib1 ib2 ib3 bias_gen
Cib1 ib1 0 50f
Cib2 ib2 0 50f
Cib3 ib3 0 50f

* legs: common mode 0 V until 39 ns, then VDDQ/6 from 40 ns
* The difference at the sources swings +-0.15 V, which is +-80 mV at the pads
* behind 40 ohm with the 48 ohm ODT. Each ramp takes 16 ns.
Vcm cms 0 pwl(0 0 39n 0 40n {vddq/6*88/48})
Vdif difs 0 pwl(0 -0.15 3n -0.15 19n 0.15 21n 0.15 37n -0.15 41n -0.15 57n 0.15 59n 0.15 75n -0.15)
Bp ps 0 v = v(cms) + v(difs)/2
Bn ns 0 v = v(cms) - v(difs)/2
Rp ps inp 40
Rn ns inn 40
Cpadp inp 0 200f
Cpadn inn 0 200f
Rodtp inp 0 48
Rodtn inn 0 48

* hold sign and the largest offset code, off through afen
Vrst rsts 0 pwl(0 0 0.975n 0 1.025n {vdd})
Rrst rsts rstb 200
Xdut vdd 0 inp inn outp outn y yb 0 0 vdd vdd 0 0 0 0 0 rstb ib afctle

* loads, estimated: two samplers' worth on the outputs, a dqs_dly input on y
Coutp outp 0 57f
Coutn outn 0 57f
Cy y 0 10f
Cyb yb 0 10f

.tran 10p 77n 0 20p

.control
* made before the first analysis, so they stay visible in later plots
* Every figure and measure starts at a failing value, because a failed meas
* keeps the value it had.
let offset_mv = 1000
let offset_dq_mv = 1000
let ctle_offset_mv = 1000
let hysteresis_mv = 1000
let failures = 4
let up = 1
let down = -1
let up_dq = 1
let down_dq = -1
let zero_up = 1
let t_up = 0
let t_down = 0
let t_up_dq = 0
let t_down_dq = 0
let t_zero = 0

run
let din = v(inp) - v(inn)
let dout = v(outp) - v(outn)
let ylevel = v(y) - 0.5*v(vdd)

* y edges on each ramp
meas tran t_up when ylevel=0 rise=1 from=3n to=19.5n
meas tran t_down when ylevel=0 fall=1 from=21n to=37.5n
meas tran t_up_dq when ylevel=0 rise=1 from=41n to=57.5n
meas tran t_down_dq when ylevel=0 fall=1 from=59n to=75.5n
meas tran t_zero when dout=0 rise=1 from=3n to=19.5n
let failures = 0
if t_up = 0
  let failures = failures + 1
end
if t_down = 0
  let failures = failures + 1
end
if t_up_dq = 0
  let failures = failures + 1
end
if t_down_dq = 0
  let failures = failures + 1
end
if t_zero = 0
  let failures = failures + 1
end
if failures > 0
  echo "error: y or the output did not cross on every ramp, no figures"
  echo "failures = $&failures"
  quit 1
end

* pad difference at each crossing
meas tran up find din at=$&t_up
meas tran down find din at=$&t_down
meas tran up_dq find din at=$&t_up_dq
meas tran down_dq find din at=$&t_down_dq
meas tran zero_up find din at=$&t_zero
let offset_mv = 500*(up + down)
let offset_dq_mv = 500*(up_dq + down_dq)
let hysteresis_mv = 1000*(up - down)
let ctle_offset_mv = 1000*zero_up

echo "offset_mv = $&offset_mv"
echo "offset_dq_mv = $&offset_dq_mv"
echo "ctle_offset_mv = $&ctle_offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "failures = $&failures"
.endc

.end
