Vref DAC, all 64 codes through the decoder
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/vref_dac.spice"

* supplies
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* static code, swept by the dc analysis and zero in the transient
Vcode code 0 0
Bc0 c0d 0 v={vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bc1 c1d 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bc2 c2d 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bc3 c3d 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bc4 c4d 0 v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bc5 c5d 0 v={vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))

* code steps for the transient, 50 ps edges, zero in the dc sweep
* Codes 0, 63, 0, 32, 31, 48, 47 for 30 ns each: full scale both ways, every
* bit at once, and one LSB within a row and across rows.
Vc0 c0s c0d dc 0 pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0 120n 0 120.05n {vdd} 150n {vdd} 150.05n 0 180n 0 180.05n {vdd})
Vc1 c1s c1d dc 0 pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0 120n 0 120.05n {vdd} 150n {vdd} 150.05n 0 180n 0 180.05n {vdd})
Vc2 c2s c2d dc 0 pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0 120n 0 120.05n {vdd} 150n {vdd} 150.05n 0 180n 0 180.05n {vdd})
Vc3 c3s c3d dc 0 pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0 120n 0 120.05n {vdd} 150n {vdd} 150.05n 0 180n 0 180.05n {vdd})
Vc4 c4s c4d dc 0 pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0 120n 0 120.05n {vdd} 180n {vdd} 180.05n 0)
Vc5 c5s c5d dc 0 pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0 90n 0 90.05n {vdd} 120n {vdd} 120.05n 0 150n 0 150.05n {vdd})

* source resistance
Rc0 c0s c0 200
Rc1 c1s c1 200
Rc2 c2s c2 200
Rc3 c3s c3 200
Rc4 c4s c4 200
Rc5 c5s c5 200

Xdut vdd vddq 0 c0 c1 c2 c3 c4 c5 vref vref_dac

* load, estimated: afctle inn 25 fF (24 fF in an AC run at tt) and 20 fF of route
Cload vref 0 45f

* test current for the output resistance
Iprobe vref 0 dc 0

.control
set noaskquit

* static sweep
dc vcode 0 63 1
set sweep = $curplot
let level = v(vref)
let codes = length(level)
let step = 1000*(level[1,63] - level[0,62])
let step_max_mv = vecmax(step)
let step_min_mv = vecmin(step)
let low_fraction = level[0]/v(vddq)[0]
let high_fraction = level[63]/v(vddq)[0]
let zq_fraction = level[42]/v(vddq)[0]
let ivddq_ua = -1e6*vecmin(i(vvddq))
let leak_bottom = abs(level[0] - v(xdut.t16)[0])
let leak_top = abs(level[63] - v(xdut.t79)[63])
let leak_mv = 1000*max(leak_bottom, leak_top)
echo "codes = $&codes"
echo "low_fraction = $&low_fraction"
echo "high_fraction = $&high_fraction"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "zq_fraction = $&zq_fraction"
echo "ivddq_ua = $&ivddq_ua"
echo "leak_mv = $&leak_mv"

* output resistance at code 63, 1 uA drawn
alter vcode dc = 63
alter iprobe dc = 1u
op
let rout_kohm = 1e-3*({$sweep}.level[63] - v(vref))/1u
echo "rout_kohm = $&rout_kohm"
alter vcode dc = 0
alter iprobe dc = 0

* settling to 1 mV of the static level, 0.1 ns resolution
tran 0.1n 210n 0 0.5n
linearize v(vref)
let target = vector(7)
let target[0] = {$sweep}.level[0]
let target[1] = {$sweep}.level[63]
let target[2] = {$sweep}.level[0]
let target[3] = {$sweep}.level[32]
let target[4] = {$sweep}.level[31]
let target[5] = {$sweep}.level[48]
let target[6] = {$sweep}.level[47]
let settle_ns = 0
let n = 1
while n < 7
  let first = 300*n
  let window = v(vref)[first, first + 299]
  let late = abs(window - target[n]) gt 1m
  let last = vecmax(late*vector(300))
  let settle_ns = max(settle_ns, 0.1*(last + 1))
  let n = n + 1
end
echo "settle_ns = $&settle_ns"
.endc
.end
