AF-CTLE feedback delay at every fd code, both edges, DQ mode
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/sa_latch.spice"
.include "../cells/bias_gen.spice"
.include "../channel/channel.spice"
.include "lane/dram.spice"

* The delay runs from the output crossing that an input step causes to the
* middle of the offset step that follows it at the output. Each AF-CTLE has
* its own line from its own DRAM output stage, and the offset step is the
* difference between an afen-high output and the output of an afen-low
* AF-CTLE that sees the same input, so the signal itself drops out of it.
*
* Two groups run side by side. In the clocked group, as in the earlier
* two-code deck, fd = 0 and fd = 31 see one rising and one falling step with
* the samplers clocked, which gives min_ui and max_ui. In the sweep group the
* input rises and falls once in each of five slots and slice k runs
* fd = 6j + k in slot j, so neighbouring codes meet the same input in the same
* slot, and the slots overlap by two codes.
*
* A sampler kick moves the middle of an offset step by up to 40 ps where it
* lands on it, and the phase of the kick against the step changes from code to
* code, which would hide the steps of the fd path itself. The sweep group
* therefore holds its samplers in their reset state, where they still load the
* outputs.

Vvdd vdd 0 {vdd}
Vdram vddq 0 {vddq}

* clocked group timing
* The input edges at 2 and 7 ns and the level samples 50 ps before them keep
* the phase against the sampler clocks of the earlier deck: moving the input by
* 156 ps moved the fd = 0 falling delay by 0.11 UI at ss. No sampler kicks the
* outputs 50 ps before an input edge.
.param clocked_rise=2n clocked_fall=7n clocked_end=12n

* sweep timing
* Each slot lasts as long as its slowest code needs at ss. Levels are sampled
* 575 ps after an input edge at the DRAM, before the output crosses.
* The sweep's input rises at 0.1 ns and falls one slot later, a slot before
* slot 0, so that every measured edge follows a slot of the other level. A
* rise straight from the operating point's long low read 31 ps later at ss and
* fd = 6 than the same code one slot on (980 against 949 ps), and with the
* input resting high instead the operating point at ss and -40 C converged
* only by ngspice's transient fallback (design note "fbdelay: every fd code on
* both edges").
.param settle=0.575n
.param slot0=1.5n slot1=1.875n slot2=2.125n slot3=2.375n slot4=2.75n
.param pre_rise=0.1n pre={pre_rise + slot0}
.param start={pre + slot0}
.param rise0={start}
.param fall0={rise0 + slot0}
.param rise1={fall0 + slot0}
.param fall1={rise1 + slot1}
.param rise2={fall1 + slot1}
.param fall2={rise2 + slot2}
.param rise3={fall2 + slot2}
.param fall3={rise3 + slot3}
.param rise4={fall3 + slot3}
.param fall4={rise4 + slot4}
.param rise5={fall4 + slot4}
.param stop={max(rise5 + settle, clocked_end) + 0.1n}
.csparam ui=625p
.csparam clocked_rise={clocked_rise}
.csparam clocked_fall={clocked_fall}
.csparam clocked_end={clocked_end}
.csparam start={start}
.csparam settle={settle}
.csparam stop={stop}
.csparam slot0={slot0}
.csparam slot1={slot1}
.csparam slot2={slot2}
.csparam slot3={slot3}
.csparam slot4={slot4}

* bit of an fd code as a pin level
.func level(code, weight) {vdd*(floor(code/weight + 0.01) - 2*floor(code/(2*weight) + 0.01))}

* DRAM legs at the corner
* One pull-down leg of the bench DRAM at VDDQ/6 and one pull-up leg at
* VDDQ/3, as the lane's dram_legs bench measures them. The control section
* sets the legs from their operating point before the transient, so that
* process, supply and temperature all count.
.param dram_pd_legs=20 dram_pu_legs=41
Vleg_gate leg_gate 0 {vdd}
Vleg_pad leg_pad 0 {vddq/6}
Xleg_down leg_pad leg_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vleg_supply leg_supply 0 {vddq}
Vleg_high leg_high 0 {vddq/3}
Xleg_up leg_supply leg_gate leg_high 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DRAM gates, 50 ps edges
Vpuc pugc 0 pwl(0 0 {clocked_rise-25p} 0 {clocked_rise+25p} {vdd} {clocked_fall-25p} {vdd} {clocked_fall+25p} 0)
Vpdc pdgc 0 pwl(0 {vdd} {clocked_rise-25p} {vdd} {clocked_rise+25p} 0 {clocked_fall-25p} 0 {clocked_fall+25p} {vdd})
Vpu pug 0 pwl(0 0 {pre_rise-25p} 0 {pre_rise+25p} {vdd} {pre-25p} {vdd} {pre+25p} 0
+ {rise0-25p} 0 {rise0+25p} {vdd} {fall0-25p} {vdd} {fall0+25p} 0
+ {rise1-25p} 0 {rise1+25p} {vdd} {fall1-25p} {vdd} {fall1+25p} 0
+ {rise2-25p} 0 {rise2+25p} {vdd} {fall2-25p} {vdd} {fall2+25p} 0
+ {rise3-25p} 0 {rise3+25p} {vdd} {fall3-25p} {vdd} {fall3+25p} 0
+ {rise4-25p} 0 {rise4+25p} {vdd} {fall4-25p} {vdd} {fall4+25p} 0)
Vpd pdg 0 pwl(0 {vdd} {pre_rise-25p} {vdd} {pre_rise+25p} 0 {pre-25p} 0 {pre+25p} {vdd}
+ {rise0-25p} {vdd} {rise0+25p} 0 {fall0-25p} 0 {fall0+25p} {vdd}
+ {rise1-25p} {vdd} {rise1+25p} 0 {fall1-25p} 0 {fall1+25p} {vdd}
+ {rise2-25p} {vdd} {rise2+25p} 0 {fall2-25p} 0 {fall2+25p} {vdd}
+ {rise3-25p} {vdd} {rise3+25p} 0 {fall3-25p} 0 {fall3+25p} {vdd}
+ {rise4-25p} {vdd} {rise4+25p} 0 {fall4-25p} 0 {fall4+25p} {vdd})

* clocked group: samplers at 800 MHz by 50 ps edges, reset released at 1 ns
* The clocks stop low after the last level sample at 11.95 ns, ckb at
* 11.6 ns and ck at 12.225 ns, so that the sweep runs on without their edges.
Vck cks 0 pwl(0 0 0.3n 0 0.35n {vdd} 0.925n {vdd} 0.975n 0 1.55n 0 1.6n {vdd} 2.175n {vdd}
+ 2.225n 0 2.8n 0 2.85n {vdd} 3.425n {vdd} 3.475n 0 4.05n 0 4.1n {vdd} 4.675n {vdd} 4.725n 0
+ 5.3n 0 5.35n {vdd} 5.925n {vdd} 5.975n 0 6.55n 0 6.6n {vdd} 7.175n {vdd} 7.225n 0 7.8n 0
+ 7.85n {vdd} 8.425n {vdd} 8.475n 0 9.05n 0 9.1n {vdd} 9.675n {vdd} 9.725n 0 10.3n 0
+ 10.35n {vdd} 10.925n {vdd} 10.975n 0 11.55n 0 11.6n {vdd} 12.175n {vdd} 12.225n 0)
Vckb ckbs 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 0.925n 0 0.975n {vdd} 1.55n {vdd} 1.6n 0 2.175n 0
+ 2.225n {vdd} 2.8n {vdd} 2.85n 0 3.425n 0 3.475n {vdd} 4.05n {vdd} 4.1n 0 4.675n 0
+ 4.725n {vdd} 5.3n {vdd} 5.35n 0 5.925n 0 5.975n {vdd} 6.55n {vdd} 6.6n 0 7.175n 0
+ 7.225n {vdd} 7.8n {vdd} 7.85n 0 8.425n 0 8.475n {vdd} 9.05n {vdd} 9.1n 0 9.675n 0
+ 9.725n {vdd} 10.3n {vdd} 10.35n 0 10.925n 0 10.975n {vdd} 11.55n {vdd} 11.6n 0)
Vrst rsts 0 pwl(0 0 0.975n 0 1.025n {vdd})
Rrst rsts rstb 200

Vvref vrefs 0 {vddq/6}

* bias, one sink for each AF-CTLE
Ven ens 0 {vdd}
Ren ens en 200
Xbias1 vdd 0 en ib0 ib1 ib2 ib3 bias_gen
Xbias2 vdd 0 en ib4 ib5 ib6 ib7 bias_gen
Xbias3 vdd 0 en ibz ibc0 ibc31 ibcz bias_gen

* DQ mode: pol high, vs = 1 (about 45 mV)
Xc0 vdd vddq pugc pdgc cks ckbs rstb vdd vrefs ibc0 opc0 onc0 fbdelay_slice first=0 stride=0
Xc31 vdd vddq pugc pdgc cks ckbs rstb vdd vrefs ibc31 opc31 onc31 fbdelay_slice first=31 stride=0
Xcoff vdd vddq pugc pdgc cks ckbs rstb 0 vrefs ibcz opcz oncz fbdelay_slice first=0 stride=0
X0 vdd vddq pug pdg 0 0 vdd vdd vrefs ib0 op0 on0 fbdelay_slice first=0 stride=6
X1 vdd vddq pug pdg 0 0 vdd vdd vrefs ib1 op1 on1 fbdelay_slice first=1 stride=6
X2 vdd vddq pug pdg 0 0 vdd vdd vrefs ib2 op2 on2 fbdelay_slice first=2 stride=6
X3 vdd vddq pug pdg 0 0 vdd vdd vrefs ib3 op3 on3 fbdelay_slice first=3 stride=6
X4 vdd vddq pug pdg 0 0 vdd vdd vrefs ib4 op4 on4 fbdelay_slice first=4 stride=6
X5 vdd vddq pug pdg 0 0 vdd vdd vrefs ib5 op5 on5 fbdelay_slice first=5 stride=6
X6 vdd vddq pug pdg 0 0 vdd vdd vrefs ib6 op6 on6 fbdelay_slice first=6 stride=6
X7 vdd vddq pug pdg 0 0 vdd vdd vrefs ib7 op7 on7 fbdelay_slice first=7 stride=6
Xoff vdd vddq pug pdg 0 0 vdd 0 vrefs ibz opz onz fbdelay_slice first=0 stride=0

* One AF-CTLE with its line, DRAM output stage, pad and loads
.subckt fbdelay_slice vdd vddq pug pdg cks ckbs rstb afen vrefs ib outp outn first=0 stride=6

* DRAM output stage, gates behind 50 ohm
Rpu pug pu 50
Rpd pdg pd 50
Xdrv vddq 0 pu pd far lane_dram_out pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}

* DQ line, quiet lines ended in 48 ohm
Xline dq far al alf ar arf st stf sc scf 0 channel
Ral al 0 48
Ralf alf 0 48
Rar ar 0 48
Rarf arf 0 48
Rst st 0 48
Rstf stf 0 48
Rsc sc 0 48
Rscf scf 0 48

* our pad: 200 fF and the 48 ohm ODT
Cpad dq 0 200f
Rodt dq 0 48

* Vref at VDDQ/6 behind the 18 kohm of vref_dac, with 2 pF of decoupling
Rvref vrefs vref 18k
Cvref vref 0 2p

* fd code first + stride*j in sweep slot j
* The code changes 50 ps after a rising edge at the DRAM, while the pad is
* still low and the delay path rests.
Vfd0 fds0 0 pwl(0 {level(first, 1)}
+ {rise1+25p} {level(first, 1)} {rise1+75p} {level(first+stride, 1)}
+ {rise2+25p} {level(first+stride, 1)} {rise2+75p} {level(first+2*stride, 1)}
+ {rise3+25p} {level(first+2*stride, 1)} {rise3+75p} {level(first+3*stride, 1)}
+ {rise4+25p} {level(first+3*stride, 1)} {rise4+75p} {level(first+4*stride, 1)})
Vfd1 fds1 0 pwl(0 {level(first, 2)}
+ {rise1+25p} {level(first, 2)} {rise1+75p} {level(first+stride, 2)}
+ {rise2+25p} {level(first+stride, 2)} {rise2+75p} {level(first+2*stride, 2)}
+ {rise3+25p} {level(first+2*stride, 2)} {rise3+75p} {level(first+3*stride, 2)}
+ {rise4+25p} {level(first+3*stride, 2)} {rise4+75p} {level(first+4*stride, 2)})
Vfd2 fds2 0 pwl(0 {level(first, 4)}
+ {rise1+25p} {level(first, 4)} {rise1+75p} {level(first+stride, 4)}
+ {rise2+25p} {level(first+stride, 4)} {rise2+75p} {level(first+2*stride, 4)}
+ {rise3+25p} {level(first+2*stride, 4)} {rise3+75p} {level(first+3*stride, 4)}
+ {rise4+25p} {level(first+3*stride, 4)} {rise4+75p} {level(first+4*stride, 4)})
Vfd3 fds3 0 pwl(0 {level(first, 8)}
+ {rise1+25p} {level(first, 8)} {rise1+75p} {level(first+stride, 8)}
+ {rise2+25p} {level(first+stride, 8)} {rise2+75p} {level(first+2*stride, 8)}
+ {rise3+25p} {level(first+2*stride, 8)} {rise3+75p} {level(first+3*stride, 8)}
+ {rise4+25p} {level(first+3*stride, 8)} {rise4+75p} {level(first+4*stride, 8)})
Vfd4 fds4 0 pwl(0 {level(first, 16)}
+ {rise1+25p} {level(first, 16)} {rise1+75p} {level(first+stride, 16)}
+ {rise2+25p} {level(first+stride, 16)} {rise2+75p} {level(first+2*stride, 16)}
+ {rise3+25p} {level(first+2*stride, 16)} {rise3+75p} {level(first+3*stride, 16)}
+ {rise4+25p} {level(first+3*stride, 16)} {rise4+75p} {level(first+4*stride, 16)})
Rfd0 fds0 fd0 1k
Rfd1 fds1 fd1 1k
Rfd2 fds2 fd2 1k
Rfd3 fds3 fd3 1k
Rfd4 fds4 fd4 1k

Xctle vdd 0 dq vref outp outn y yb afen vdd vdd 0 fd0 fd1 fd2 fd3 fd4 rstb ib afctle

* decision loads, estimated: a dqs_dly input and its route
Cy y 0 10f
Cyb yb 0 10f

* two samplers on the output pair, clocks behind 50 ohm, their outputs loaded
* by one deser4 input each
Rck cks ck 50
Rckb ckbs ckb 50
Xsr vdd 0 outp outn ck qr qbr sa_latch
Xsf vdd 0 outp outn ckb qf qbf sa_latch
Cqr qr 0 5f
Cqbr qbr 0 5f
Cqf qf 0 5f
Cqbf qbf 0 5f
.ends fbdelay_slice

.options klu

.control
set wr_singlescale
set wr_vecnames
let failed = 0

* DRAM legs: 48 ohm pull-down, VOH = VDDQ/3 into 48 ohm
op
let pd_exact = v(leg_pad) / (-i(vleg_pad)) / 48
let pu_exact = v(leg_high) / 48 / i(vleg_high)
let pd_legs = floor(pd_exact + 0.5)
let pu_legs = floor(pu_exact + 0.5)
if pd_legs < 1 or pd_legs > 200 or pu_legs < 1 or pu_legs > 200
  echo "error: DRAM legs $&pd_exact and $&pu_exact lie outside 1 to 200"
  quit 1
end
echo "dram_pd_legs = $&pd_legs"
echo "dram_pu_legs = $&pu_legs"
alterparam dram_pd_legs = $&pd_legs
alterparam dram_pu_legs = $&pu_legs
reset

* Only the outputs are kept. With every node saved the measures below took a
* minute. A 20 ps largest step moved the fd = 0 and fd = 31 delays by under
* 3 ps against a 5 ps step at ss.
save v(opc0) v(onc0) v(opc31) v(onc31) v(opcz) v(oncz) v(opz) v(onz)
save v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3)
save v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7)
tran 5p $&stop 0 20p

* clocked group, measured as in the earlier two-code deck
let dcz = v(opcz) - v(oncz)
let dc0 = v(opc0) - v(onc0)
let dc31 = v(opc31) - v(onc31)
let offc0 = dc0 - dcz
let offc31 = dc31 - dcz
let at1 = clocked_rise - 50p
let at2 = clocked_fall - 50p
let at3 = clocked_end - 50p
let clocked_rise_ps = vector(2)*0
let clocked_fall_ps = vector(2)*0
let clocked_step_mv = vector(2)*0
let k = 0
while k < 2
  set slice = "0"
  if k = 1
    set slice = "31"
  end
  meas tran level1 find offc$slice at=$&at1
  meas tran level2 find offc$slice at=$&at2
  meas tran level3 find offc$slice at=$&at3
  let mid_rise_level = (level1 + level2)/2
  let mid_fall_level = (level2 + level3)/2
  let cross_rise = 0
  let cross_fall = 0
  meas tran cross_rise when dc$slice=0 rise=1 from=$&clocked_rise
  meas tran cross_fall when dc$slice=0 fall=1 from=$&clocked_fall
  let mid_rise = 0
  let mid_fall = 0
  if cross_rise > clocked_rise and cross_fall > clocked_fall
    meas tran mid_rise when offc$slice=$&mid_rise_level fall=1 from=$&cross_rise
    meas tran mid_fall when offc$slice=$&mid_fall_level rise=1 from=$&cross_fall
  end
  if cross_rise < clocked_rise or cross_fall < clocked_fall or mid_rise < cross_rise or mid_fall < cross_fall
    echo "error: clocked fd $slice, a crossing or an offset step is missing"
    let failed = 1
  end
  let clocked_rise_ps[k] = (mid_rise - cross_rise)/1p
  let clocked_fall_ps[k] = (mid_fall - cross_fall)/1p
  let clocked_step_mv[k] = (level1 - level2)/1m
  if (level3 - level2)/1m < clocked_step_mv[k]
    let clocked_step_mv[k] = (level3 - level2)/1m
  end
  let k = k + 1
end

* sweep group
let dz = v(opz) - v(onz)
let d0 = v(op0) - v(on0)
let d1 = v(op1) - v(on1)
let d2 = v(op2) - v(on2)
let d3 = v(op3) - v(on3)
let d4 = v(op4) - v(on4)
let d5 = v(op5) - v(on5)
let d6 = v(op6) - v(on6)
let d7 = v(op7) - v(on7)
let off0 = d0 - dz
let off1 = d1 - dz
let off2 = d2 - dz
let off3 = d3 - dz
let off4 = d4 - dz
let off5 = d5 - dz
let off6 = d6 - dz
let off7 = d7 - dz
let lengths = vector(5)
let lengths[0] = slot0
let lengths[1] = slot1
let lengths[2] = slot2
let lengths[3] = slot3
let lengths[4] = slot4

* results a slot and slice, in ps and mV
let codes = vector(40)*0
let rise_ps = vector(40)*0
let fall_ps = vector(40)*0
let rise_mv = vector(40)*0
let fall_mv = vector(40)*0

let j = 0
let t_rise = start
while j < 5
  let t_fall = t_rise + lengths[j]
  let t_next = t_fall + lengths[j]
  let k = 0
  while k < 8
    set slice = "$&k"
    let n = 8*j + k
    let codes[n] = 6*j + k
    let code = codes[n]

    * levels before each output crossing
    let at1 = t_rise + settle
    let at2 = t_fall + settle
    let at3 = t_next + settle
    meas tran level1 find off$slice at=$&at1
    meas tran level2 find off$slice at=$&at2
    meas tran level3 find off$slice at=$&at3
    let mid_rise_level = (level1 + level2)/2
    let mid_fall_level = (level2 + level3)/2

    * Each level must be settled: over the 100 ps around its sample it moves by
    * less than a tenth of the smaller step. A sample inside a step moves by
    * most of it; the offset's slow drift after a step moves it by a few
    * percent (at ss the step of fd = 0 read 88 mV and that of fd = 7, sampled
    * 0.58 ns sooner after its own step, 119 mV).
    let at_before = at1 - 50p
    let at_after = at1 + 50p
    meas tran before1 find off$slice at=$&at_before
    meas tran after1 find off$slice at=$&at_after
    let at_before = at2 - 50p
    let at_after = at2 + 50p
    meas tran before2 find off$slice at=$&at_before
    meas tran after2 find off$slice at=$&at_after
    let at_before = at3 - 50p
    let at_after = at3 + 50p
    meas tran before3 find off$slice at=$&at_before
    meas tran after3 find off$slice at=$&at_after
    let smaller_step = abs(level1 - level2)
    if abs(level3 - level2) < smaller_step
      let smaller_step = abs(level3 - level2)
    end
    let drift = abs(after1 - before1)
    if abs(after2 - before2) > drift
      let drift = abs(after2 - before2)
    end
    if abs(after3 - before3) > drift
      let drift = abs(after3 - before3)
    end
    if drift > 0.1*smaller_step
      let drift_mv = drift/1m
      echo "error: slot $&j, fd $&code, a level moved $&drift_mv mV over the 100 ps around its sample, not settled"
      let failed = 1
    end

    * output crossings
    let cross_rise = 0
    let cross_fall = 0
    meas tran cross_rise when d$slice=0 rise=1 from=$&t_rise
    meas tran cross_fall when d$slice=0 fall=1 from=$&t_fall

    * middle of each offset step, which falls after a rising input and
    * rises after a falling one
    let mid_rise = 0
    let mid_fall = 0
    if cross_rise > t_rise and cross_fall > t_fall
      meas tran mid_rise when off$slice=$&mid_rise_level fall=1 from=$&cross_rise
      meas tran mid_fall when off$slice=$&mid_fall_level rise=1 from=$&cross_fall
    end

    * The step must pass its middle well before the next level sample, and
    * only after its own output crossing.
    if cross_rise < t_rise or cross_rise > at1 + 0.5n or cross_fall < t_fall or cross_fall > at2 + 0.5n
      echo "error: slot $&j, fd $&code, no output crossing after an input edge"
      let failed = 1
    end
    if mid_rise < cross_rise or mid_rise > at2 - 0.3n or mid_fall < cross_fall or mid_fall > at3 - 0.3n
      echo "error: slot $&j, fd $&code, the offset step did not settle in its slot"
      let failed = 1
    end
    let rise_ps[n] = (mid_rise - cross_rise)/1p
    let fall_ps[n] = (mid_fall - cross_fall)/1p
    let rise_mv[n] = (level1 - level2)/1m
    let fall_mv[n] = (level3 - level2)/1m
    let k = k + 1
  end
  let t_rise = t_next
  let j = j + 1
end

* table a slot and slice in the run folder, and a line each in the log
let slot = vector(40)
let slot = floor(slot/8)
let rise_fall_ps = rise_ps - fall_ps
setplot new
let slot = tran1.slot
let fd = tran1.codes
let rise_ps = tran1.rise_ps
let fall_ps = tran1.fall_ps
let rise_fall_ps = tran1.rise_fall_ps
let rise_mv = tran1.rise_mv
let fall_mv = tran1.fall_mv
wrdata fbdelay_codes.txt fd rise_ps fall_ps rise_fall_ps rise_mv fall_mv
setplot tran1
let n = 0
while n < 40
  let s = floor(n/8)
  let c = codes[n]
  let r = rise_ps[n]
  let f = fall_ps[n]
  let rm = rise_mv[n]
  let fm = fall_mv[n]
  echo "slot $&s fd $&c: rise $&r ps, fall $&f ps, steps $&rm and $&fm mV"
  let n = n + 1
end
let r = clocked_rise_ps[0]
let f = clocked_fall_ps[0]
echo "clocked fd 0: rise $&r ps, fall $&f ps"
let r = clocked_rise_ps[1]
let f = clocked_fall_ps[1]
echo "clocked fd 31: rise $&r ps, fall $&f ps"
if failed > 0
  echo "error: a delay measure failed, no figures"
  quit 1
end

* figures, each starting at a failing value
let min_ui = 99
let max_ui = 0
let step_min_ps = -999
let rise_fall_max_ps = 999
let step_mv = 0

* fd = 0 and fd = 31 from the clocked group
let min_ui = clocked_rise_ps[0]*1p/ui
if clocked_fall_ps[0] > clocked_rise_ps[0]
  let min_ui = clocked_fall_ps[0]*1p/ui
end
let max_ui = clocked_rise_ps[1]*1p/ui
if clocked_fall_ps[1] < clocked_rise_ps[1]
  let max_ui = clocked_fall_ps[1]*1p/ui
end
let step_mv = clocked_step_mv[0]

* steps between neighbouring codes of one slot, each edge apart
let step_min_ps = 999
let j = 0
while j < 5
  let k = 0
  while k < 7
    let n = 8*j + k
    let step = rise_ps[n + 1] - rise_ps[n]
    if step < step_min_ps
      let step_min_ps = step
    end
    let step = fall_ps[n + 1] - fall_ps[n]
    if step < step_min_ps
      let step_min_ps = step
    end
    let k = k + 1
  end
  let j = j + 1
end
let rise_fall_max_ps = vecmax(abs(rise_ps - fall_ps))

let rise0_ui = clocked_rise_ps[0]*1p/ui
let fall0_ui = clocked_fall_ps[0]*1p/ui
let rise31_ui = clocked_rise_ps[1]*1p/ui
let fall31_ui = clocked_fall_ps[1]*1p/ui
echo "rise0_ui = $&rise0_ui"
echo "fall0_ui = $&fall0_ui"
echo "rise31_ui = $&rise31_ui"
echo "fall31_ui = $&fall31_ui"
echo "min_ui = $&min_ui"
echo "max_ui = $&max_ui"
echo "step_min_ps = $&step_min_ps"
echo "rise_fall_max_ps = $&rise_fall_max_ps"
echo "step_mv = $&step_mv"
.endc

.end
