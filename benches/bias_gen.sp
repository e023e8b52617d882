Bias generator, four sinks into consumer diodes
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/bias_gen.spice"

* supplies, the block's own and the consumers'
* Both get a pwl that the ramp runs rewrite. It stays at vdd otherwise.
Vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vload vload 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* enable, 50 ps edges behind 200 ohm
* Low until 100 ns, high to 2.1 us, low to 2.6 us, high again to the end.
Ven ens 0 dc {vdd} pwl(0 0 100n 0 100.05n {vdd} 2.1u {vdd} 2.10005u 0 2.6u 0 2.60005u {vdd})
Ren ens en 200

Xdut vdd 0 en ib0 ib1 ib2 ib3 bias_gen

* consumers
* Each sink feeds a diode-connected PMOS from VDD as in the afctle (pfet_01v8
* W 18 L 1, gate near 0.62 V at 20 uA), with 4 pF standing in for the afctle's
* tail gates on the same node. Rsel and Rforce swap ib0 onto Vforce for the
* compliance sweep.
Xload0 gate0 gate0 vload vload sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xload1 gate1 gate1 vload vload sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xload2 gate2 gate2 vload vload sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xload3 gate3 gate3 vload vload sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Ctail0 gate0 vload 4p
Ctail1 gate1 vload 4p
Ctail2 gate2 vload 4p
Ctail3 gate3 vload 4p
Vam0 gate0 sel0 0
Vam1 gate1 ib1 0
Vam2 gate2 ib2 0
Vam3 gate3 ib3 0
Rsel0 sel0 ib0 1m
Vforce force 0 1
Rforce force ib0 1e12

* estimated wire loads, 300 um routes to the consumers
Cwire0 ib0 0 50f
Cwire1 ib1 0 50f
Cwire2 ib2 0 50f
Cwire3 ib3 0 50f

* Gear keeps trapezoidal ringing out of the ammeter currents.
.option method=gear

.control
set noaskquit

* running, en high
op
let supply = v(vdd)
set vsupply = "$&supply"
let ib0_ua = 1e6*i(vam0)
let ib1_ua = 1e6*i(vam1)
let ib2_ua = 1e6*i(vam2)
let ib3_ua = 1e6*i(vam3)
let ivdd_ua = -1e6*i(vvdd)
echo "ib0_ua = $&ib0_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ivdd_ua = $&ivdd_ua"
set running = "$&ib0_ua"

* off, en low
alter ven dc = 0
op
let off_na = 1e9*(abs(i(vam0)) + abs(i(vam1)) + abs(i(vam2)) + abs(i(vam3)))
let ivdd_off_na = -1e9*i(vvdd)
echo "off_na = $&off_na"
echo "ivdd_off_na = $&ivdd_off_na"

* compliance, ib0 forced from 0.6 V to 1.5 V
alter ven dc = $vsupply
alter rsel0 = 1e12
alter rforce = 1m
dc vforce 0.6 1.5 0.05
let sink = -i(vforce)
let ib_compliance_pct = 100*(vecmax(sink) - vecmin(sink))/mean(sink)
echo "ib_compliance_pct = $&ib_compliance_pct"
alter rsel0 = 1m
alter rforce = 1e12

* start-up on each en rise, to within 5 % of the running current
* The first rise is at 100 ns and the second at 2.6 us, after 500 ns off.
alter ven dc = 0
tran 1n 4.6u 0 5n
linearize i(vam0)
let sink = i(vam0)
let band = 0.05*abs($running*1e-6)
let late = abs(sink - $running*1e-6) gt band
let first_rise = late[100, 2099]*vector(2000)
let second_rise = late[2600, 4599]*vector(2000)
let startup_ns = max(vecmax(first_rise), vecmax(second_rise)) + 1
echo "startup_ns = $&startup_ns"

* supply ramps with en tied to VDD, 10 us and 100 ns
alter ven dc = 0
alter @ven[pwl] = [ 0 0 10u $vsupply ]
alter @vvdd[pwl] = [ 0 0 10u $vsupply ]
alter @vload[pwl] = [ 0 0 10u $vsupply ]
alter vvdd dc = 0
alter vload dc = 0
tran 10n 14u 0 20n
let ramp_slow_ua = 1e6*i(vam0)[length(i(vam0)) - 1]
echo "ramp_slow_ua = $&ramp_slow_ua"

alter @ven[pwl] = [ 0 0 100n $vsupply ]
alter @vvdd[pwl] = [ 0 0 100n $vsupply ]
alter @vload[pwl] = [ 0 0 100n $vsupply ]
tran 1n 4u 0 5n
let ramp_fast_ua = 1e6*i(vam0)[length(i(vam0)) - 1]
echo "ramp_fast_ua = $&ramp_fast_ua"
.endc
.end
