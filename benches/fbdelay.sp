AF-CTLE feedback delay at every fd code, both edges, DQ mode
.param vdd=1.8 vddq=1.2
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/sa_latch.spice"
.include "../cells/bias_gen.spice"
.include "../channel/channel.spice"
.include "lane/dram.spice"

* The delay runs from the output crossing that an input step causes to the
* middle of the offset step that follows it at the output. Eight AF-CTLEs with
* afen high and one with afen low see the same input, each through its own
* line. The offset step is the difference between an afen-high output and the
* afen-low output, so the signal itself drops out of it.
*
* The input rises and falls once in a first slot with the samplers clocked,
* where slice 0 runs fd = 0 and slice 1 fd = 31 for min_ui and max_ui. Then
* the sampler clocks stop low and five more slots follow, slice k running
* fd = 6j + k in slot j. Neighbouring codes then meet the same input in the
* same slot, and the slots overlap by two codes.
*
* A sampler kick moves the middle of an offset step by up to 40 ps where it
* lands on it, and the phase of the kick against the step changes from code to
* code, which would hide the steps of the fd path itself. The sweep therefore
* holds the samplers in their reset state, where they still load the outputs.

Vvdd vdd 0 {vdd}
Vdram vddq 0 {vddq}

* timing
* The clocked slot keeps the input edges and level samples on a 625 ps grid
* locked to the sampler clocks, as the earlier two-code deck had them: moving
* the input by 156 ps moved the fd = 0 falling delay by 0.11 UI at ss. Each
* level is sampled 125 ps before an output crossing, where no sampler kicks
* the outputs. The sweep slots last as long as their slowest code needs at ss.
.param ui=625p start=0.75n settle=0.575n clocked=3.125n
.param sweep0={start + 2*clocked + 1.5n}
.param slot0=1.5n slot1=1.875n slot2=2.125n slot3=2.375n slot4=2.75n
.param rise0={sweep0}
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
.param stop={rise5 + settle + 0.1n}
.csparam ui={ui}
.csparam start={start}
.csparam clocked={clocked}
.csparam settle={settle}
.csparam stop={stop}
.csparam slot0={slot0}
.csparam slot1={slot1}
.csparam slot2={slot2}
.csparam slot3={slot3}
.csparam slot4={slot4}
.csparam sweep0={sweep0}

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

* DRAM gates, 50 ps edges, one rise and one fall a slot
Vpu pug 0 pwl(0 0
+ {start-25p} 0 {start+25p} {vdd} {start+clocked-25p} {vdd} {start+clocked+25p} 0
+ {rise0-25p} 0 {rise0+25p} {vdd} {fall0-25p} {vdd} {fall0+25p} 0
+ {rise1-25p} 0 {rise1+25p} {vdd} {fall1-25p} {vdd} {fall1+25p} 0
+ {rise2-25p} 0 {rise2+25p} {vdd} {fall2-25p} {vdd} {fall2+25p} 0
+ {rise3-25p} 0 {rise3+25p} {vdd} {fall3-25p} {vdd} {fall3+25p} 0
+ {rise4-25p} 0 {rise4+25p} {vdd} {fall4-25p} {vdd} {fall4+25p} 0)
Vpd pdg 0 pwl(0 {vdd}
+ {start-25p} {vdd} {start+25p} 0 {start+clocked-25p} 0 {start+clocked+25p} {vdd}
+ {rise0-25p} {vdd} {rise0+25p} 0 {fall0-25p} 0 {fall0+25p} {vdd}
+ {rise1-25p} {vdd} {rise1+25p} 0 {fall1-25p} 0 {fall1+25p} {vdd}
+ {rise2-25p} {vdd} {rise2+25p} 0 {fall2-25p} 0 {fall2+25p} {vdd}
+ {rise3-25p} {vdd} {rise3+25p} 0 {fall3-25p} 0 {fall3+25p} {vdd}
+ {rise4-25p} {vdd} {rise4+25p} 0 {fall4-25p} 0 {fall4+25p} {vdd})

* samplers clocked at 800 MHz by 50 ps edges
* Each clock stops low after one of its own falling edges, ckb at 7.85 ns and
* ck at 8.475 ns, once the clocked slot's last level has been sampled.
Vck cks 0 pwl(0 0 0.3n 0 0.35n {vdd} 0.925n {vdd} 0.975n 0 1.55n 0 1.6n {vdd} 2.175n {vdd}
+ 2.225n 0 2.8n 0 2.85n {vdd} 3.425n {vdd} 3.475n 0 4.05n 0 4.1n {vdd} 4.675n {vdd} 4.725n 0
+ 5.3n 0 5.35n {vdd} 5.925n {vdd} 5.975n 0 6.55n 0 6.6n {vdd} 7.175n {vdd} 7.225n 0 7.8n 0
+ 7.85n {vdd} 8.425n {vdd} 8.475n 0)
Vckb ckbs 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 0.925n 0 0.975n {vdd} 1.55n {vdd} 1.6n 0 2.175n 0
+ 2.225n {vdd} 2.8n {vdd} 2.85n 0 3.425n 0 3.475n {vdd} 4.05n {vdd} 4.1n 0 4.675n 0
+ 4.725n {vdd} 5.3n {vdd} 5.35n 0 5.925n 0 5.975n {vdd} 6.55n {vdd} 6.6n 0 7.175n 0
+ 7.225n {vdd} 7.8n {vdd} 7.85n 0)

Vvref vrefs 0 {vddq/6}

* bias, one sink for each AF-CTLE and three spares
Ven ens 0 {vdd}
Ren ens en 200
Xbias1 vdd 0 en ib0 ib1 ib2 ib3 bias_gen
Xbias2 vdd 0 en ib4 ib5 ib6 ib7 bias_gen
Xbias3 vdd 0 en ibz ibs1 ibs2 ibs3 bias_gen
Cibs1 ibs1 0 50f
Cibs2 ibs2 0 50f
Cibs3 ibs3 0 50f

* DQ mode: pol high, vs = 1 (about 45 mV)
X0 vdd vddq pug pdg cks ckbs vdd vrefs ib0 op0 on0 fbdelay_slice clocked_code=0 first=0 stride=6
X1 vdd vddq pug pdg cks ckbs vdd vrefs ib1 op1 on1 fbdelay_slice clocked_code=31 first=1 stride=6
X2 vdd vddq pug pdg cks ckbs vdd vrefs ib2 op2 on2 fbdelay_slice clocked_code=2 first=2 stride=6
X3 vdd vddq pug pdg cks ckbs vdd vrefs ib3 op3 on3 fbdelay_slice clocked_code=3 first=3 stride=6
X4 vdd vddq pug pdg cks ckbs vdd vrefs ib4 op4 on4 fbdelay_slice clocked_code=4 first=4 stride=6
X5 vdd vddq pug pdg cks ckbs vdd vrefs ib5 op5 on5 fbdelay_slice clocked_code=5 first=5 stride=6
X6 vdd vddq pug pdg cks ckbs vdd vrefs ib6 op6 on6 fbdelay_slice clocked_code=6 first=6 stride=6
X7 vdd vddq pug pdg cks ckbs vdd vrefs ib7 op7 on7 fbdelay_slice clocked_code=7 first=7 stride=6
Xoff vdd vddq pug pdg cks ckbs 0 vrefs ibz opz onz fbdelay_slice clocked_code=0 first=0 stride=0

* One AF-CTLE with its line, DRAM output stage, pad and loads
.subckt fbdelay_slice vdd vddq pug pdg cks ckbs afen vrefs ib outp outn clocked_code=0 first=0 stride=6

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

* fd code: clocked_code first, then first + stride*j in sweep slot j
* The code changes 50 ps after a rising edge at the DRAM, while the pad is
* still low and the delay path rests.
Vfd0 fds0 0 pwl(0 {level(clocked_code, 1)}
+ {rise0+25p} {level(clocked_code, 1)} {rise0+75p} {level(first, 1)}
+ {rise1+25p} {level(first, 1)} {rise1+75p} {level(first+stride, 1)}
+ {rise2+25p} {level(first+stride, 1)} {rise2+75p} {level(first+2*stride, 1)}
+ {rise3+25p} {level(first+2*stride, 1)} {rise3+75p} {level(first+3*stride, 1)}
+ {rise4+25p} {level(first+3*stride, 1)} {rise4+75p} {level(first+4*stride, 1)})
Vfd1 fds1 0 pwl(0 {level(clocked_code, 2)}
+ {rise0+25p} {level(clocked_code, 2)} {rise0+75p} {level(first, 2)}
+ {rise1+25p} {level(first, 2)} {rise1+75p} {level(first+stride, 2)}
+ {rise2+25p} {level(first+stride, 2)} {rise2+75p} {level(first+2*stride, 2)}
+ {rise3+25p} {level(first+2*stride, 2)} {rise3+75p} {level(first+3*stride, 2)}
+ {rise4+25p} {level(first+3*stride, 2)} {rise4+75p} {level(first+4*stride, 2)})
Vfd2 fds2 0 pwl(0 {level(clocked_code, 4)}
+ {rise0+25p} {level(clocked_code, 4)} {rise0+75p} {level(first, 4)}
+ {rise1+25p} {level(first, 4)} {rise1+75p} {level(first+stride, 4)}
+ {rise2+25p} {level(first+stride, 4)} {rise2+75p} {level(first+2*stride, 4)}
+ {rise3+25p} {level(first+2*stride, 4)} {rise3+75p} {level(first+3*stride, 4)}
+ {rise4+25p} {level(first+3*stride, 4)} {rise4+75p} {level(first+4*stride, 4)})
Vfd3 fds3 0 pwl(0 {level(clocked_code, 8)}
+ {rise0+25p} {level(clocked_code, 8)} {rise0+75p} {level(first, 8)}
+ {rise1+25p} {level(first, 8)} {rise1+75p} {level(first+stride, 8)}
+ {rise2+25p} {level(first+stride, 8)} {rise2+75p} {level(first+2*stride, 8)}
+ {rise3+25p} {level(first+2*stride, 8)} {rise3+75p} {level(first+3*stride, 8)}
+ {rise4+25p} {level(first+3*stride, 8)} {rise4+75p} {level(first+4*stride, 8)})
Vfd4 fds4 0 pwl(0 {level(clocked_code, 16)}
+ {rise0+25p} {level(clocked_code, 16)} {rise0+75p} {level(first, 16)}
+ {rise1+25p} {level(first, 16)} {rise1+75p} {level(first+stride, 16)}
+ {rise2+25p} {level(first+stride, 16)} {rise2+75p} {level(first+2*stride, 16)}
+ {rise3+25p} {level(first+2*stride, 16)} {rise3+75p} {level(first+3*stride, 16)}
+ {rise4+25p} {level(first+3*stride, 16)} {rise4+75p} {level(first+4*stride, 16)})
Rfd0 fds0 fd0 1k
Rfd1 fds1 fd1 1k
Rfd2 fds2 fd2 1k
Rfd3 fds3 fd3 1k
Rfd4 fds4 fd4 1k

Xctle vdd 0 dq vref outp outn y yb afen vdd vdd 0 fd0 fd1 fd2 fd3 fd4 vdd ib afctle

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

* A 20 ps largest step moved the fd = 0 and fd = 31 delays by under 3 ps
* against a 5 ps step at ss.
tran 5p $&stop 0 20p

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

* slot 0 is the clocked one, slots 1 to 5 the sweep
let rises = vector(6)
let rises[0] = start
let rises[1] = sweep0
let rises[2] = rises[1] + 2*slot0
let rises[3] = rises[2] + 2*slot1
let rises[4] = rises[3] + 2*slot2
let rises[5] = rises[4] + 2*slot3
let lengths = vector(6)
let lengths[0] = clocked
let lengths[1] = slot0
let lengths[2] = slot1
let lengths[3] = slot2
let lengths[4] = slot3
let lengths[5] = slot4

* results a slot and slice, in ps and mV
let codes = vector(48)*0
let rise_ps = vector(48)*0
let fall_ps = vector(48)*0
let rise_mv = vector(48)*0
let fall_mv = vector(48)*0

let j = 0
while j < 6
  let t_rise = rises[j]
  let t_fall = t_rise + lengths[j]
  let t_next = t_fall + lengths[j]
  if j = 0
    let t_next = start + 2*clocked
  end
  let k = 0
  while k < 8
    set slice = "$&k"
    let n = 8*j + k
    let codes[n] = 6*(j - 1) + k
    if j = 0
      let codes[n] = k
      if k = 1
        let codes[n] = 31
      end
    end
    let code = codes[n]

    * levels 125 ps before each output crossing
    let at1 = t_rise + settle
    let at2 = t_fall + settle
    let at3 = t_next + settle
    meas tran level1 find off$slice at=$&at1
    meas tran level2 find off$slice at=$&at2
    meas tran level3 find off$slice at=$&at3
    let mid_rise_level = (level1 + level2)/2
    let mid_fall_level = (level2 + level3)/2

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
  let j = j + 1
end

* table a slot and slice in the run folder, and a line each in the log
let slot = vector(48)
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
while n < 48
  let s = floor(n/8)
  let c = codes[n]
  let r = rise_ps[n]
  let f = fall_ps[n]
  let rm = rise_mv[n]
  let fm = fall_mv[n]
  echo "slot $&s fd $&c: rise $&r ps, fall $&f ps, steps $&rm and $&fm mV"
  let n = n + 1
end
if failed > 0
  echo "error: a delay measure failed, no figures"
  quit 1
end

* The slices of a slot see the same input, so their offset steps must agree.
* A smaller one means a level was taken before its step had settled.
let j = 0
while j < 6
  let first = 8*j
  let last = 8*j + 7
  if j = 0
    let last = 8*j + 1
  end
  let slot_rise = rise_mv[first,last]
  let slot_fall = fall_mv[first,last]
  let slot_top = vecmax(slot_rise)
  if vecmax(slot_fall) > slot_top
    let slot_top = vecmax(slot_fall)
  end
  if vecmin(slot_rise) < 0.75*slot_top or vecmin(slot_fall) < 0.75*slot_top
    echo "error: slot $&j, offset steps below 0.75 of $&slot_top mV, a level was not settled"
    quit 1
  end
  let j = j + 1
end

* figures, each starting at a failing value
let min_ui = 99
let max_ui = 0
let step_min_ps = -999
let rise_fall_max_ps = 999
let step_mv = 0

* fd = 0 and fd = 31 from the clocked slot
let min_ui = rise_ps[0]*1p/ui
if fall_ps[0] > rise_ps[0]
  let min_ui = fall_ps[0]*1p/ui
end
let max_ui = rise_ps[1]*1p/ui
if fall_ps[1] < rise_ps[1]
  let max_ui = fall_ps[1]*1p/ui
end

* steps between neighbouring codes of one sweep slot, each edge apart
let sweep_rise = rise_ps[8,47]
let sweep_fall = fall_ps[8,47]
let step_min_ps = 999
let j = 0
while j < 5
  let k = 0
  while k < 7
    let n = 8*j + k
    let step = sweep_rise[n + 1] - sweep_rise[n]
    if step < step_min_ps
      let step_min_ps = step
    end
    let step = sweep_fall[n + 1] - sweep_fall[n]
    if step < step_min_ps
      let step_min_ps = step
    end
    let k = k + 1
  end
  let j = j + 1
end
let rise_fall_max_ps = vecmax(abs(sweep_rise - sweep_fall))
let step_mv = vecmin(rise_mv[0,1])
if vecmin(fall_mv[0,1]) < step_mv
  let step_mv = vecmin(fall_mv[0,1])
end

let rise0_ui = rise_ps[0]*1p/ui
let fall0_ui = fall_ps[0]*1p/ui
let rise31_ui = rise_ps[1]*1p/ui
let fall31_ui = fall_ps[1]*1p/ui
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
