AF-CTLE read transient: PRBS7 through a lossy line, eye and VOS
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/sa_latch.spice"
.include "../cells/bias_gen.spice"

* Two AF-CTLEs see the same DQ: Xon in DQ mode with afen high and Xoff with
* afen low. The first 82 ns carry one PRBS7 period. After it the pad ramps
* at 50 mV/ns up and down about Vref once for each vs code with both
* receivers in hold mode, where y rises at +VOS and falls at -VOS, and last
* once at vs = 1 in DQ mode, where the signs swap. The ramps reach +-200 mV,
* or +-400 mV for vs = 3.

.param vdq=1.1 fd=10

Vvdd vdd 0 {vdd}
Vvddon vddon 0 {vdd}
Vvddoff vddoff 0 {vdd}

* bias
Ven ens 0 {vdd}
Ren ens en 200
Xbias vdd 0 en ibon iboff ib2 ib3 bias_gen
Cib2 ib2 0 50f
Cib3 ib3 0 50f

* DQ, PRBS7 x^7 + x^6 + 1 from all ones, oldest bit first, 50 ps edges
* The source swings 0 to 1.1 V behind 40 ohm, so the pad sees 0 to 0.4 V with
* the 48 ohm ODT. Three RC sections lose 5.9 dB at 800 MHz against DC.
Vdq dqa 0 pwl( 0 0 1.9750n 0 2.0250n {vdq} 6.3500n {vdq} 6.4000n 0 10.1000n 0 10.1500n {vdq}
+ 10.7250n {vdq} 10.7750n 0 13.8500n 0 13.9000n {vdq} 15.1000n {vdq} 15.1500n 0 17.6000n 0 17.6500n
+ {vdq} 18.2250n {vdq} 18.2750n 0 18.8500n 0 18.9000n {vdq} 19.4750n {vdq} 19.5250n 0 21.3500n 0
+ 21.4000n {vdq} 23.8500n {vdq} 23.9000n 0 25.1000n 0 25.1500n {vdq} 25.7250n {vdq} 25.7750n 0
+ 27.6000n 0 27.6500n {vdq} 28.2250n {vdq} 28.2750n 0 28.8500n 0 28.9000n {vdq} 30.1000n {vdq}
+ 30.1500n 0 31.3500n 0 31.4000n {vdq} 33.2250n {vdq} 33.2750n 0 33.8500n 0 33.9000n {vdq} 34.4750n
+ {vdq} 34.5250n 0 35.1000n 0 35.1500n {vdq} 35.7250n {vdq} 35.7750n 0 36.9750n 0 37.0250n {vdq}
+ 40.1000n {vdq} 40.1500n 0 40.7250n 0 40.7750n {vdq} 41.3500n {vdq} 41.4000n 0 43.8500n 0 43.9000n
+ {vdq} 45.7250n {vdq} 45.7750n 0 47.6000n 0 47.6500n {vdq} 48.2250n {vdq} 48.2750n 0 49.4750n 0
+ 49.5250n {vdq} 50.1000n {vdq} 50.1500n 0 51.3500n 0 51.4000n {vdq} 52.6000n {vdq} 52.6500n 0
+ 53.2250n 0 53.2750n {vdq} 54.4750n {vdq} 54.5250n 0 55.1000n 0 55.1500n {vdq} 55.7250n {vdq}
+ 55.7750n 0 56.3500n 0 56.4000n {vdq} 57.6000n {vdq} 57.6500n 0 58.2250n 0 58.2750n {vdq} 60.7250n
+ {vdq} 60.7750n 0 61.3500n 0 61.4000n {vdq} 62.6000n {vdq} 62.6500n 0 64.4750n 0 64.5250n {vdq}
+ 65.7250n {vdq} 65.7750n 0 66.3500n 0 66.4000n {vdq} 66.9750n {vdq} 67.0250n 0 68.2250n 0 68.2750n
+ {vdq} 68.8500n {vdq} 68.9000n 0 69.4750n 0 69.5250n {vdq} 71.3500n {vdq} 71.4000n 0 71.9750n 0
+ 72.0250n {vdq} 73.8500n {vdq} 73.9000n 0 75.1000n 0 75.1500n {vdq} 76.3500n {vdq} 76.4000n 0
+ 77.6000n 0 77.6500n {vdq} 78.2250n {vdq} 78.2750n 0 78.8500n 0 78.9000n {vdq} 79.4750n {vdq}
+ 79.5250n 0 80.1000n 0 80.1500n {vdq} 80.7250n {vdq} 80.7750n 0 82.0000n 0)

* VOS ramps at the source, which the 40 ohm, the line and the ODT divide by
* 133/48
.param lo2={(vddq/6-0.2)*133/48} hi2={(vddq/6+0.2)*133/48}
.param lo4={(vddq/6-0.4)*133/48} hi4={(vddq/6+0.4)*133/48}
Vramp dqs dqa pwl(0 0 82n 0 83n {lo2} 84n {lo2} 92n {hi2} 94n {hi2} 102n {lo2} 104n {lo2} 112n {hi2}
+ 114n {hi2} 122n {lo2} 124n {lo2} 132n {hi2} 134n {hi2} 142n {lo2} 143n {lo4} 144n {lo4} 160n {hi4}
+ 162n {hi4} 178n {lo4} 180n {lo2} 188n {hi2} 190n {hi2} 198n {lo2} 200n {lo2})
Rson dqs on0 40
Rs1on on0 on1 15
Cs1on on1 0 4p
Rs2on on1 on2 15
Cs2on on2 0 4p
Rs3on on2 padon 15
Cs3on padon 0 4p
Cpadon padon 0 200f
Rodton padon 0 48
Rsoff dqs off0 40
Rs1off off0 off1 15
Cs1off off1 0 4p
Rs2off off1 off2 15
Cs2off off2 0 4p
Rs3off off2 padoff 15
Cs3off padoff 0 4p
Cpadoff padoff 0 200f
Rodtoff padoff 0 48

* Vref at VDDQ/6 behind the 18 kohm of vref_dac, with 2 pF of decoupling
Vvref vrefs 0 {vddq/6}
Rvrefon vrefs vrefon 18k
Rvrefoff vrefs vrefoff 18k
Cvrefon vrefon 0 2p
Cvrefoff vrefoff 0 2p

* controls: pol high (DFE) for the PRBS, low (hold) from 82 ns, high again
* from 179 ns, and vs = 1 for the PRBS, then 0, 1, 2, 3 and 1 from 82, 103,
* 123, 143 and 179 ns, each while the pad sits low
Vpol pols 0 pwl(0 {vdd} 82n {vdd} 82.05n 0 179n 0 179.05n {vdd})
Rpol pols pol 200
Vvs0 vs0s 0 pwl(0 {vdd} 82n {vdd} 82.05n 0 103n 0 103.05n {vdd} 123n {vdd} 123.05n 0 143n 0 143.05n {vdd})
Rvs0 vs0s vs0 200
Vvs1 vs1s 0 pwl(0 0 123n 0 123.05n {vdd} 179n {vdd} 179.05n 0)
Rvs1 vs1s vs1 200
Vfd0 fd0 0 {vdd*(fd - 2*floor(fd/2))}
Vfd1 fd1 0 {vdd*(floor(fd/2) - 2*floor(fd/4))}
Vfd2 fd2 0 {vdd*(floor(fd/4) - 2*floor(fd/8))}
Vfd3 fd3 0 {vdd*(floor(fd/8) - 2*floor(fd/16))}
Vfd4 fd4 0 {vdd*floor(fd/16)}
Vrst rsts 0 pwl(0 0 0.975n 0 1.025n {vdd})
Rrst rsts rstb 200

Xon vddon 0 padon vrefon opon onon yon ybon vdd pol vs0 vs1 fd0 fd1 fd2 fd3 fd4 rstb ibon afctle
Xoff vddoff 0 padoff vrefoff opoff onoff yoff yboff 0 pol vs0 vs1 fd0 fd1 fd2 fd3 fd4 rstb iboff afctle

* decision loads, estimated: nothing but the route on DQ
Cyon yon 0 10f
Cybon ybon 0 10f
Cyoff yoff 0 10f
Cyboff yboff 0 10f

* two samplers on each output pair, clocked at 800 MHz by 50 ps edges
* The clocks stop low at 82 ns, so sampler kickback does not blur the VOS ramps.
Vck ckf 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
Vckb ckbf 0 pulse({vdd} 0 0.3n 50p 50p 575p 1.25n)
Bck cks 0 v = time < 81.55n ? v(ckf) : 0
Bckb ckbs 0 v = time < 81.55n ? v(ckbf) : 0
Rck cks ck 50
Rckb ckbs ckb 50
Xsron vdd 0 opon onon ck qron qbron sa_latch
Xsfon vdd 0 opon onon ckb qfon qbfon sa_latch
Xsroff vdd 0 opoff onoff ck qroff qbroff sa_latch
Xsfoff vdd 0 opoff onoff ckb qfoff qbfoff sa_latch

* sampler outputs, estimated: one deser4 input each
Cqron qron 0 5f
Cqbron qbron 0 5f
Cqfon qfon 0 5f
Cqbfon qbfon 0 5f
Cqroff qroff 0 5f
Cqbroff qbroff 0 5f
Cqfoff qfoff 0 5f
Cqbfoff qbfoff 0 5f

* KLU, as in the lane and the model's decks: at tt on 2026-12-20 this deck took 159 CPU seconds
* against 176 with the default solver, with every figure within 0.1 mV and 0.1 ps.
.options klu
.tran 5p 200n 0 10p

.control
* made before the first analysis, so they stay visible in later plots
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let failed = 0
let latency = 0
let out_cm_v = 0
let swing_on_mv = 0
let swing_off_mv = 0
* The VOS figures start at a failing value, so a ramp on which y does not
* toggle leaves its code failing, and vos_failures counts those edges.
let vos = vector(4)*0 - 1000
let vos_dfe_mv = -1000
let vos_failures = 20
let up_on = 0
let down_on = 0
let up_off = 0
let down_off = 0
let edge_t = 0

run
let don = v(opon) - v(onon)
let doff = v(opoff) - v(onoff)
let inon = v(padon) - v(vrefon)
let inoff = v(padoff) - v(vrefoff)

* output swing and common mode over the PRBS, afen high and low
meas tran pp_on pp don from=8n to=81n
meas tran pp_off pp doff from=8n to=81n
let cmon = (v(opon) + v(onon))/2
meas tran cm_avg avg cmon from=8n to=81n
let swing_on_mv = 1000*pp_on
let swing_off_mv = 1000*pp_off
let out_cm_v = cm_avg

* latency from the first source edge at 2 ns to the output crossing
meas tran first_cross when doff=0 rise=1 from=2n
let latency = first_cross - 2n
if latency < 50p
  let failed = 1
end

* threshold for each ramp on the edges of y, less the afen-low receiver's
let yon_level = v(yon) - 0.5*v(vdd)
let yoff_level = v(yoff) - 0.5*v(vdd)
compose starts values 84n 104n 124n 144n 180n
compose turns values 94n 114n 134n 162n 190n
compose ends values 104n 124n 144n 180n 200n
let vos_failures = 0
let shift = vector(5)*0 - 1000
let code = 0
while code < 5
  let start = starts[code]
  let turn = turns[code]
  let stop = ends[code]
  let missing = 0
  let edge_t = 0
  meas tran edge_t when yon_level=0 rise=1 from=$&start to=$&turn
  if edge_t = 0
    let missing = missing + 1
  else
    meas tran up_on find inon at=$&edge_t
  end
  let edge_t = 0
  meas tran edge_t when yon_level=0 fall=1 from=$&turn to=$&stop
  if edge_t = 0
    let missing = missing + 1
  else
    meas tran down_on find inon at=$&edge_t
  end
  let edge_t = 0
  meas tran edge_t when yoff_level=0 rise=1 from=$&start to=$&turn
  if edge_t = 0
    let missing = missing + 1
  else
    meas tran up_off find inoff at=$&edge_t
  end
  let edge_t = 0
  meas tran edge_t when yoff_level=0 fall=1 from=$&turn to=$&stop
  if edge_t = 0
    let missing = missing + 1
  else
    meas tran down_off find inoff at=$&edge_t
  end
  if missing = 0
    let shift[code] = 1000*((up_on - down_on) - (up_off - down_off))/2
  end
  let vos_failures = vos_failures + missing
  let code = code + 1
end
let vos[0] = shift[0]
let vos[1] = shift[1]
let vos[2] = shift[2]
let vos[3] = shift[3]
* In DQ mode y first rises at -VOS and first falls at +VOS, so the DFE sign
* gives a positive vos_dfe_mv.
if shift[4] > -1000
  let vos_dfe_mv = -shift[4]
end

if failed > 0
  echo "error: a measure failed, no figures"
  quit 1
end

* eye at the output over bits 10 to 126, folded at 5 ps
* Each bit's window starts at its own output crossing, so the eye sits in
* the middle of it.
* Ones and zeros keep their own worst margin at every phase. The eye width
* is the longest run of phases where both are at least 10 mV, read around
* the UI as a circle.
linearize don doff
let phases = 125
let high_on = vector(phases)*0 + 10
let low_on = vector(phases)*0 + 10
let high_off = vector(phases)*0 + 10
let low_off = vector(phases)*0 + 10
let bit = 10
while bit < 127
  let first = floor((2n + bit*625p + latency)/5p + 0.5)
  let last = first + phases - 1
  let won = don[first, last]
  let woff = doff[first, last]
  if bits[bit] > 0.5
    let high_on = (high_on + won - abs(high_on - won))/2
    let high_off = (high_off + woff - abs(high_off - woff))/2
  else
    let low_on = (low_on - won - abs(low_on + won))/2
    let low_off = (low_off - woff - abs(low_off + woff))/2
  end
  let bit = bit + 1
end
let open_on = high_on + low_on
let open_off = high_off + low_off
let margin_on = (high_on + low_on - abs(high_on - low_on))/2
let margin_off = (high_off + low_off - abs(high_off - low_off))/2
let eye_height_on_mv = 1000*vecmax(open_on)
let eye_height_off_mv = 1000*vecmax(open_off)
let run_on = 0
let run_off = 0
let best_on = 0
let best_off = 0
let p = 0
while p < 2*phases
  let q = p - phases*floor(p/phases)
  if margin_on[q] >= 0.01
    let run_on = run_on + 1
  else
    let run_on = 0
  end
  if margin_off[q] >= 0.01
    let run_off = run_off + 1
  else
    let run_off = 0
  end
  if run_on > best_on
    let best_on = run_on
  end
  if run_off > best_off
    let best_off = run_off
  end
  let p = p + 1
end
if best_on > phases
  let best_on = phases
end
if best_off > phases
  let best_off = phases
end
let eye_width_on_ui = best_on/phases
let eye_width_off_ui = best_off/phases

let vos0_mv = vos[0]
let vos1_mv = vos[1]
let vos2_mv = vos[2]
let vos3_mv = vos[3]
let latency_ps = latency/1p
echo "swing_on_mv = $&swing_on_mv"
echo "swing_off_mv = $&swing_off_mv"
echo "out_cm_v = $&out_cm_v"
echo "latency_ps = $&latency_ps"
echo "vos0_mv = $&vos0_mv"
echo "vos1_mv = $&vos1_mv"
echo "vos2_mv = $&vos2_mv"
echo "vos3_mv = $&vos3_mv"
echo "vos_dfe_mv = $&vos_dfe_mv"
echo "vos_failures = $&vos_failures"
echo "eye_height_on_mv = $&eye_height_on_mv"
echo "eye_height_off_mv = $&eye_height_off_mv"
echo "eye_width_on_ui = $&eye_width_on_ui"
echo "eye_width_off_ui = $&eye_width_off_ui"
.endc

.end
