Vref DAC, all 64 codes through the select buffers
.param vdd=1.8 vddq=1.2
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/vref_dac.spice"

* supplies
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* code counter
* Bit i toggles every 2^i x 20 ns, so code k is held from 20k ns to 20k + 20 ns
* and the count wraps from 63 to 0 at 1280 ns. 50 ps edges behind 200 ohm.
Vc0 c0s 0 pulse(0 {vdd} 20n 50p 50p {20n-50p} 40n)
Vc1 c1s 0 pulse(0 {vdd} 40n 50p 50p {40n-50p} 80n)
Vc2 c2s 0 pulse(0 {vdd} 80n 50p 50p {80n-50p} 160n)
Vc3 c3s 0 pulse(0 {vdd} 160n 50p 50p {160n-50p} 320n)
Vc4 c4s 0 pulse(0 {vdd} 320n 50p 50p {320n-50p} 640n)
Vc5 c5s 0 pulse(0 {vdd} 640n 50p 50p {640n-50p} 1280n)
Rc0 c0s c0 200
Rc1 c1s c1 200
Rc2 c2s c2 200
Rc3 c3s c3 200
Rc4 c4s c4 200
Rc5 c5s c5 200

Xdut vdd vddq 0 c0 c1 c2 c3 c4 c5 vref vref_dac

* load, estimated: afctle inn gate 20 fF and 30 fF of route
Cload vref 0 50f

.control
set noaskquit
tran 10p 1310n
linearize v(vref) i(vvddq)

* settled samples, 19.9 ns after each code change
let step_t = 200
let index = 199 + step_t*vector(65)
let level = v(vref)[index]
let codes = length(level) - 1
let step = 1000*(level[1,63] - level[0,62])
let step_max_mv = vecmax(step)
let step_min_mv = vecmin(step)
let low_fraction = level[0]/{vddq}
let high_fraction = level[63]/{vddq}
let zq_fraction = level[42]/{vddq}
let ivddq_ua = -1e6*mean(i(vvddq))

* settling to 1 mV of the sampled level after each change
let settle_ns = 0
let k = 1
while k < 65
  let first = step_t*k
  let window = v(vref)[first, first + step_t - 1]
  let late = abs(window - level[k]) gt 1m
  let last = vecmax(late*vector(step_t))
  let settle_ns = max(settle_ns, 0.1*(last + 1))
  let k = k + 1
end
let wrap_error_mv = 1000*abs(level[64] - level[0])

echo "codes = $&codes"
echo "low_fraction = $&low_fraction"
echo "high_fraction = $&high_fraction"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "zq_fraction = $&zq_fraction"
echo "ivddq_ua = $&ivddq_ua"
echo "settle_ns = $&settle_ns"
echo "wrap_error_mv = $&wrap_error_mv"
.endc
.end
