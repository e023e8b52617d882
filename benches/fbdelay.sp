AF-CTLE feedback delay at every fd code, both edges, DQ mode
.param vdd=1.8 vddq=1.2
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/sa_latch.spice"
.include "../cells/bias_gen.spice"
.include "../channel/channel.spice"
.include "lane/dram.spice"

* The delay runs from the output crossing that an input step causes to the
* middle of the offset step that follows it at the output. Four AF-CTLEs with
* afen high and one with afen low see the same input, each through its own
* line. The offset step is the difference between an afen-high output and the
* afen-low output, so the signal itself drops out of it.
*
* The input rises and falls once in each of eight slots. In slot j the
* afen-high slice k runs fd = 4j + k, so every code meets one rising and one
* falling step. Each slot lasts as long as its slowest code needs at ss.

Vvdd vdd 0 {vdd}
Vdram vddq 0 {vddq}

* slot timing
* Input edges and level samples stay on a 625 ps grid locked to the sampler
* clocks. Where a sampler starts to evaluate just after the output crossing it
* slows the decision: moving the input by 156 ps moved the fd = 0 falling delay by
* 0.11 UI at ss. Each level is sampled 125 ps before an output crossing, where
* no sampler kicks the outputs.
.param ui=625p start=0.75n settle=0.575n
.param slot0=3 slot1=3 slot2=3 slot3=4 slot4=4 slot5=4 slot6=4 slot7=5
.param rise0={start}
.param fall0={rise0 + slot0*ui}
.param rise1={fall0 + slot0*ui}
.param fall1={rise1 + slot1*ui}
.param rise2={fall1 + slot1*ui}
.param fall2={rise2 + slot2*ui}
.param rise3={fall2 + slot2*ui}
.param fall3={rise3 + slot3*ui}
.param rise4={fall3 + slot3*ui}
.param fall4={rise4 + slot4*ui}
.param rise5={fall4 + slot4*ui}
.param fall5={rise5 + slot5*ui}
.param rise6={fall5 + slot5*ui}
.param fall6={rise6 + slot6*ui}
.param rise7={fall6 + slot6*ui}
.param fall7={rise7 + slot7*ui}
.param rise8={fall7 + slot7*ui}
.param stop={rise8 + settle + 0.1n}
.csparam ui={ui}
.csparam settle={settle}
.csparam stop={stop}
.csparam slot0={slot0}
.csparam slot1={slot1}
.csparam slot2={slot2}
.csparam slot3={slot3}
.csparam slot4={slot4}
.csparam slot5={slot5}
.csparam slot6={slot6}
.csparam slot7={slot7}
.csparam start={start}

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
+ {rise0-25p} 0 {rise0+25p} {vdd} {fall0-25p} {vdd} {fall0+25p} 0
+ {rise1-25p} 0 {rise1+25p} {vdd} {fall1-25p} {vdd} {fall1+25p} 0
+ {rise2-25p} 0 {rise2+25p} {vdd} {fall2-25p} {vdd} {fall2+25p} 0
+ {rise3-25p} 0 {rise3+25p} {vdd} {fall3-25p} {vdd} {fall3+25p} 0
+ {rise4-25p} 0 {rise4+25p} {vdd} {fall4-25p} {vdd} {fall4+25p} 0
+ {rise5-25p} 0 {rise5+25p} {vdd} {fall5-25p} {vdd} {fall5+25p} 0
+ {rise6-25p} 0 {rise6+25p} {vdd} {fall6-25p} {vdd} {fall6+25p} 0
+ {rise7-25p} 0 {rise7+25p} {vdd} {fall7-25p} {vdd} {fall7+25p} 0)
Vpd pdg 0 pwl(0 {vdd}
+ {rise0-25p} {vdd} {rise0+25p} 0 {fall0-25p} 0 {fall0+25p} {vdd}
+ {rise1-25p} {vdd} {rise1+25p} 0 {fall1-25p} 0 {fall1+25p} {vdd}
+ {rise2-25p} {vdd} {rise2+25p} 0 {fall2-25p} 0 {fall2+25p} {vdd}
+ {rise3-25p} {vdd} {rise3+25p} 0 {fall3-25p} 0 {fall3+25p} {vdd}
+ {rise4-25p} {vdd} {rise4+25p} 0 {fall4-25p} 0 {fall4+25p} {vdd}
+ {rise5-25p} {vdd} {rise5+25p} 0 {fall5-25p} 0 {fall5+25p} {vdd}
+ {rise6-25p} {vdd} {rise6+25p} 0 {fall6-25p} 0 {fall6+25p} {vdd}
+ {rise7-25p} {vdd} {rise7+25p} 0 {fall7-25p} 0 {fall7+25p} {vdd})

* samplers clocked at 800 MHz by 50 ps edges
Vck cks 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
Vckb ckbs 0 pulse({vdd} 0 0.3n 50p 50p 575p 1.25n)

Vvref vrefs 0 {vddq/6}

* bias, one sink for each AF-CTLE and three spares
Ven ens 0 {vdd}
Ren ens en 200
Xbias1 vdd 0 en ib0 ib1 ib2 ib3 bias_gen
Xbias2 vdd 0 en ib4 ibs1 ibs2 ibs3 bias_gen
Cibs1 ibs1 0 50f
Cibs2 ibs2 0 50f
Cibs3 ibs3 0 50f

* DQ mode: pol high, vs = 1 (about 45 mV)
X0 vdd vddq pug pdg cks ckbs vdd vrefs ib0 op0 on0 fbdelay_slice first=0 stride=4
X1 vdd vddq pug pdg cks ckbs vdd vrefs ib1 op1 on1 fbdelay_slice first=1 stride=4
X2 vdd vddq pug pdg cks ckbs vdd vrefs ib2 op2 on2 fbdelay_slice first=2 stride=4
X3 vdd vddq pug pdg cks ckbs vdd vrefs ib3 op3 on3 fbdelay_slice first=3 stride=4
Xoff vdd vddq pug pdg cks ckbs 0 vrefs ib4 opz onz fbdelay_slice first=0 stride=0

* One AF-CTLE with its line, DRAM output stage, pad and loads
.subckt fbdelay_slice vdd vddq pug pdg cks ckbs afen vrefs ib outp outn first=0 stride=4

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

* fd code first + stride*j in slot j
* The code changes 50 ps after the slot's rising edge at the DRAM, while the
* pad is still low and the delay path rests.
Vfd0 fds0 0 pwl(0 {level(first, 1)}
+ {rise1+25p} {level(first, 1)} {rise1+75p} {level(first+stride, 1)}
+ {rise2+25p} {level(first+stride, 1)} {rise2+75p} {level(first+2*stride, 1)}
+ {rise3+25p} {level(first+2*stride, 1)} {rise3+75p} {level(first+3*stride, 1)}
+ {rise4+25p} {level(first+3*stride, 1)} {rise4+75p} {level(first+4*stride, 1)}
+ {rise5+25p} {level(first+4*stride, 1)} {rise5+75p} {level(first+5*stride, 1)}
+ {rise6+25p} {level(first+5*stride, 1)} {rise6+75p} {level(first+6*stride, 1)}
+ {rise7+25p} {level(first+6*stride, 1)} {rise7+75p} {level(first+7*stride, 1)})
Vfd1 fds1 0 pwl(0 {level(first, 2)}
+ {rise1+25p} {level(first, 2)} {rise1+75p} {level(first+stride, 2)}
+ {rise2+25p} {level(first+stride, 2)} {rise2+75p} {level(first+2*stride, 2)}
+ {rise3+25p} {level(first+2*stride, 2)} {rise3+75p} {level(first+3*stride, 2)}
+ {rise4+25p} {level(first+3*stride, 2)} {rise4+75p} {level(first+4*stride, 2)}
+ {rise5+25p} {level(first+4*stride, 2)} {rise5+75p} {level(first+5*stride, 2)}
+ {rise6+25p} {level(first+5*stride, 2)} {rise6+75p} {level(first+6*stride, 2)}
+ {rise7+25p} {level(first+6*stride, 2)} {rise7+75p} {level(first+7*stride, 2)})
Vfd2 fds2 0 pwl(0 {level(first, 4)}
+ {rise1+25p} {level(first, 4)} {rise1+75p} {level(first+stride, 4)}
+ {rise2+25p} {level(first+stride, 4)} {rise2+75p} {level(first+2*stride, 4)}
+ {rise3+25p} {level(first+2*stride, 4)} {rise3+75p} {level(first+3*stride, 4)}
+ {rise4+25p} {level(first+3*stride, 4)} {rise4+75p} {level(first+4*stride, 4)}
+ {rise5+25p} {level(first+4*stride, 4)} {rise5+75p} {level(first+5*stride, 4)}
+ {rise6+25p} {level(first+5*stride, 4)} {rise6+75p} {level(first+6*stride, 4)}
+ {rise7+25p} {level(first+6*stride, 4)} {rise7+75p} {level(first+7*stride, 4)})
Vfd3 fds3 0 pwl(0 {level(first, 8)}
+ {rise1+25p} {level(first, 8)} {rise1+75p} {level(first+stride, 8)}
+ {rise2+25p} {level(first+stride, 8)} {rise2+75p} {level(first+2*stride, 8)}
+ {rise3+25p} {level(first+2*stride, 8)} {rise3+75p} {level(first+3*stride, 8)}
+ {rise4+25p} {level(first+3*stride, 8)} {rise4+75p} {level(first+4*stride, 8)}
+ {rise5+25p} {level(first+4*stride, 8)} {rise5+75p} {level(first+5*stride, 8)}
+ {rise6+25p} {level(first+5*stride, 8)} {rise6+75p} {level(first+6*stride, 8)}
+ {rise7+25p} {level(first+6*stride, 8)} {rise7+75p} {level(first+7*stride, 8)})
Vfd4 fds4 0 pwl(0 {level(first, 16)}
+ {rise1+25p} {level(first, 16)} {rise1+75p} {level(first+stride, 16)}
+ {rise2+25p} {level(first+stride, 16)} {rise2+75p} {level(first+2*stride, 16)}
+ {rise3+25p} {level(first+2*stride, 16)} {rise3+75p} {level(first+3*stride, 16)}
+ {rise4+25p} {level(first+3*stride, 16)} {rise4+75p} {level(first+4*stride, 16)}
+ {rise5+25p} {level(first+4*stride, 16)} {rise5+75p} {level(first+5*stride, 16)}
+ {rise6+25p} {level(first+5*stride, 16)} {rise6+75p} {level(first+6*stride, 16)}
+ {rise7+25p} {level(first+6*stride, 16)} {rise7+75p} {level(first+7*stride, 16)})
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

let slots = vector(8)
let slots[0] = slot0
let slots[1] = slot1
let slots[2] = slot2
let slots[3] = slot3
let slots[4] = slot4
let slots[5] = slot5
let slots[6] = slot6
let slots[7] = slot7
let dz = v(opz) - v(onz)
let d0 = v(op0) - v(on0)
let d1 = v(op1) - v(on1)
let d2 = v(op2) - v(on2)
let d3 = v(op3) - v(on3)
let off0 = d0 - dz
let off1 = d1 - dz
let off2 = d2 - dz
let off3 = d3 - dz

* per-code results, in ps and mV
let rise_ps = vector(32)*0
let fall_ps = vector(32)*0
let rise_mv = vector(32)*0
let fall_mv = vector(32)*0

* each slot, each slice, each edge
let j = 0
let t_rise = start
while j < 8
  let t_fall = t_rise + slots[j]*ui
  let t_next = t_fall + slots[j]*ui
  let k = 0
  while k < 4
    set slice = "$&k"
    let code = 4*j + k

    * levels at the clean clock phase before each output crossing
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
      echo "error: fd $&code, no output crossing after an input edge"
      let failed = 1
    end
    if mid_rise < cross_rise or mid_rise > at2 - 0.3n or mid_fall < cross_fall or mid_fall > at3 - 0.3n
      echo "error: fd $&code, the offset step did not settle in its slot"
      let failed = 1
    end
    let rise_ps[code] = (mid_rise - cross_rise)/1p
    let fall_ps[code] = (mid_fall - cross_fall)/1p
    let rise_mv[code] = (level1 - level2)/1m
    let fall_mv[code] = (level3 - level2)/1m
    let k = k + 1
  end
  let t_rise = t_next
  let j = j + 1
end

* per-code table in the run folder, and a line a code in the log
let fd = vector(32)
let rise_fall_ps = rise_ps - fall_ps
setplot new
let fd = tran1.fd
let rise_ps = tran1.rise_ps
let fall_ps = tran1.fall_ps
let rise_fall_ps = tran1.rise_fall_ps
let rise_mv = tran1.rise_mv
let fall_mv = tran1.fall_mv
wrdata fbdelay_codes.txt rise_ps fall_ps rise_fall_ps rise_mv fall_mv
setplot tran1
let j = 0
while j < 32
  let r = rise_ps[j]
  let f = fall_ps[j]
  let rm = rise_mv[j]
  let fm = fall_mv[j]
  echo "fd $&j: rise $&r ps, fall $&f ps, steps $&rm and $&fm mV"
  let j = j + 1
end
if failed > 0
  echo "error: a delay measure failed, no figures"
  quit 1
end

* The four slices of a slot see the same input, so their offset steps must
* agree. A smaller one means a level was taken before its step had settled.
let step_mv = vecmin(rise_mv)
if vecmin(fall_mv) < step_mv
  let step_mv = vecmin(fall_mv)
end
let j = 0
while j < 8
  let first = 4*j
  let last = 4*j + 3
  let slot_rise = rise_mv[first,last]
  let slot_fall = fall_mv[first,last]
  let slot_top = vecmax(slot_rise)
  if vecmax(slot_fall) > slot_top
    let slot_top = vecmax(slot_fall)
  end
  if vecmin(slot_rise) < 0.85*slot_top or vecmin(slot_fall) < 0.85*slot_top
    echo "error: slot $&j, offset steps below 0.85 of $&slot_top mV, a level was not settled"
    quit 1
  end
  let j = j + 1
end

* figures, each starting at a failing value
let min_ui = 99
let max_ui = 0
let step_min_ps = -999
let rise_fall_max_ps = 999
let min_ui = rise_ps[0]*1p/ui
if fall_ps[0] > rise_ps[0]
  let min_ui = fall_ps[0]*1p/ui
end
let max_ui = rise_ps[31]*1p/ui
if fall_ps[31] < rise_ps[31]
  let max_ui = fall_ps[31]*1p/ui
end
let rise_steps = rise_ps[1,31] - rise_ps[0,30]
let fall_steps = fall_ps[1,31] - fall_ps[0,30]
let step_min_ps = vecmin(rise_steps)
if vecmin(fall_steps) < step_min_ps
  let step_min_ps = vecmin(fall_steps)
end
let rise_fall_max_ps = vecmax(abs(rise_ps - fall_ps))

let rise0_ui = rise_ps[0]*1p/ui
let fall0_ui = fall_ps[0]*1p/ui
let rise31_ui = rise_ps[31]*1p/ui
let fall31_ui = fall_ps[31]*1p/ui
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
