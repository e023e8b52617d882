AF-CTLE feedback delay at fd = 0 and fd = 31, DQ mode
.param vdd=1.8 vddq=1.2
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/sa_latch.spice"
.include "../cells/bias_gen.spice"
.include "../channel/channel.spice"
.include "lane/dram.spice"

* The delay runs from the output crossing that an input step causes to the
* middle of the offset step that follows it at the output. Three AF-CTLEs see
* the same step: two with afen high (fd = 0 and fd = 31) and one with afen low.
* The offset step is the difference between an afen-high output and the
* afen-low output, so the signal itself drops out of it.

Vvdd vdd 0 {vdd}

* bias, one sink for each AF-CTLE and a spare
Ven ens 0 {vdd}
Ren ens en 200
Xbias vdd 0 en ib0 ib31 ibz ibspare bias_gen
Cibspare ibspare 0 50f

* Vref at VDDQ/6 behind the 18 kohm of vref_dac, with 2 pF of decoupling
Vvref vrefs 0 {vddq/6}
Rvref0 vrefs vref0 18k
Rvref31 vrefs vref31 18k
Rvrefz vrefs vrefz 18k
Cvref0 vref0 0 2p
Cvref31 vref31 0 2p
Cvrefz vrefz 0 2p

* DQ step from the DRAM side through the channel, one line for each AF-CTLE
* The lane's DRAM output stage drives high from 2 ns to 7 ns, with its gates
* switched by 50 ps edges behind 50 ohm. Its legs are the ones that give 48
* ohm and VOH = VDDQ/3 at the corner, told apart by VDD.
.param dram_pd_legs = {vdd < 1.755 ? 30 : vdd > 1.845 ? 13 : 20}
.param dram_pu_legs = {vdd < 1.755 ? 61 : vdd > 1.845 ? 28 : 41}
Vpu pus 0 pwl(0 0 1.975n 0 2.025n {vdd} 6.975n {vdd} 7.025n 0)
Vpd pds 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 6.975n 0 7.025n {vdd})
Rpu pus pu 50
Rpd pds pd 50
Vdram vddq 0 {vddq}
Xdrv0 vddq 0 pu pd far0 lane_dram_out pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}
Xdrv31 vddq 0 pu pd far31 lane_dram_out pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}
Xdrvz vddq 0 pu pd farz lane_dram_out pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}
Xline0 dq0 far0 al0 alf0 ar0 arf0 st0 stf0 sc0 scf0 0 channel
Xline31 dq31 far31 al31 alf31 ar31 arf31 st31 stf31 sc31 scf31 0 channel
Xlinez dqz farz alz alfz arz arfz stz stfz scz scfz 0 channel

* quiet lines of each channel, ended in 48 ohm
Ral0 al0 0 48
Ralf0 alf0 0 48
Rar0 ar0 0 48
Rarf0 arf0 0 48
Rst0 st0 0 48
Rstf0 stf0 0 48
Rsc0 sc0 0 48
Rscf0 scf0 0 48
Ral31 al31 0 48
Ralf31 alf31 0 48
Rar31 ar31 0 48
Rarf31 arf31 0 48
Rst31 st31 0 48
Rstf31 stf31 0 48
Rsc31 sc31 0 48
Rscf31 scf31 0 48
Ralz alz 0 48
Ralfz alfz 0 48
Rarz arz 0 48
Rarfz arfz 0 48
Rstz stz 0 48
Rstfz stfz 0 48
Rscz scz 0 48
Rscfz scfz 0 48

* our pads: 200 fF and the 48 ohm ODT
Cpad0 dq0 0 200f
Cpad31 dq31 0 200f
Cpadz dqz 0 200f
Rodt0 dq0 0 48
Rodt31 dq31 0 48
Rodtz dqz 0 48

* DQ mode: pol high, vs = 1 (about 45 mV), reset released at 1 ns
Vrst rsts 0 pwl(0 0 0.975n 0 1.025n {vdd})
Rrst rsts rstb 200
Xfd0 vdd 0 dq0 vref0 op0 on0 y0 yb0 vdd vdd vdd 0 0 0 0 0 0 rstb ib0 afctle
Xfd31 vdd 0 dq31 vref31 op31 on31 y31 yb31 vdd vdd vdd 0 vdd vdd vdd vdd vdd rstb ib31 afctle
Xoff vdd 0 dqz vrefz opz onz yz ybz 0 vdd vdd 0 0 0 0 0 0 rstb ibz afctle

* decision loads, estimated: a dqs_dly input and its route
Cy0 y0 0 10f
Cyb0 yb0 0 10f
Cy31 y31 0 10f
Cyb31 yb31 0 10f
Cyz yz 0 10f
Cybz ybz 0 10f

* two samplers on each output pair, clocked at 800 MHz by 50 ps edges
Vck cks 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
Vckb ckbs 0 pulse({vdd} 0 0.3n 50p 50p 575p 1.25n)
Rck cks ck 50
Rckb ckbs ckb 50
Xsr0 vdd 0 op0 on0 ck qr0 qbr0 sa_latch
Xsf0 vdd 0 op0 on0 ckb qf0 qbf0 sa_latch
Xsr31 vdd 0 op31 on31 ck qr31 qbr31 sa_latch
Xsf31 vdd 0 op31 on31 ckb qf31 qbf31 sa_latch
Xsrz vdd 0 opz onz ck qrz qbrz sa_latch
Xsfz vdd 0 opz onz ckb qfz qbfz sa_latch

* sampler outputs, estimated: one deser4 input each
Cqr0 qr0 0 5f
Cqbr0 qbr0 0 5f
Cqf0 qf0 0 5f
Cqbf0 qbf0 0 5f
Cqr31 qr31 0 5f
Cqbr31 qbr31 0 5f
Cqf31 qf31 0 5f
Cqbf31 qbf31 0 5f
Cqrz qrz 0 5f
Cqbrz qbrz 0 5f
Cqfz qfz 0 5f
Cqbfz qbfz 0 5f

* KLU, as in the lane and the model's decks: at tt on 2026-12-20 this deck took 51 CPU seconds
* against 69 with the default solver, with the delays within 0.001 UI.
.options klu
.tran 2p 12n 0 5p

.control
run
let off0 = v(op0)-v(on0)-v(opz)+v(onz)
let off31 = v(op31)-v(on31)-v(opz)+v(onz)
let d0 = v(op0)-v(on0)
let d31 = v(op31)-v(on31)
let failed = 0
let cross_rise0 = 0
let cross_fall0 = 0
let cross_rise31 = 0
let cross_fall31 = 0

* output crossings after each input edge
meas tran cross_rise0 when d0=0 rise=1 from=2n
meas tran cross_fall0 when d0=0 fall=1 from=7n
meas tran cross_rise31 when d31=0 rise=1 from=2n
meas tran cross_fall31 when d31=0 fall=1 from=7n

* offset at the output before each step and after it has settled
meas tran before_rise0 find off0 at=1.95n
meas tran after_rise0 find off0 at=6.95n
meas tran after_fall0 find off0 at=11.95n
meas tran before_rise31 find off31 at=1.95n
meas tran after_rise31 find off31 at=6.95n
meas tran after_fall31 find off31 at=11.95n
let level_rise0 = (before_rise0 + after_rise0)/2
let level_fall0 = (after_rise0 + after_fall0)/2
let level_rise31 = (before_rise31 + after_rise31)/2
let level_fall31 = (after_rise31 + after_fall31)/2

* middle of each offset step, where the DFE sign makes the difference fall after
* a rising input and rise after a falling one
let mid_rise0 = 0
let mid_fall0 = 0
let mid_rise31 = 0
let mid_fall31 = 0
meas tran mid_rise0 when off0=$&level_rise0 fall=1 from=$&cross_rise0
meas tran mid_fall0 when off0=$&level_fall0 rise=1 from=$&cross_fall0
meas tran mid_rise31 when off31=$&level_rise31 fall=1 from=$&cross_rise31
meas tran mid_fall31 when off31=$&level_fall31 rise=1 from=$&cross_fall31
if mid_rise0 = 0 or mid_fall0 = 0 or mid_rise31 = 0 or mid_fall31 = 0
  let failed = 1
end
if cross_rise0 < 2n or cross_fall0 < 7n or cross_rise31 < 2n or cross_fall31 < 7n
  let failed = 1
end
if failed > 0
  echo "error: a delay measure failed, no figures"
  quit 1
end

* delays in UI of 625 ps, the slower edge giving min_ui and the faster max_ui
let rise0_ui = (mid_rise0 - cross_rise0)/625p
let fall0_ui = (mid_fall0 - cross_fall0)/625p
let rise31_ui = (mid_rise31 - cross_rise31)/625p
let fall31_ui = (mid_fall31 - cross_fall31)/625p
let min_ui = rise0_ui
if fall0_ui > min_ui
  let min_ui = fall0_ui
end
let max_ui = rise31_ui
if fall31_ui < max_ui
  let max_ui = fall31_ui
end
let step_mv = 1000*(before_rise0 - after_rise0)
if after_fall0 - after_rise0 < step_mv/1000
  let step_mv = 1000*(after_fall0 - after_rise0)
end
echo "rise0_ui = $&rise0_ui"
echo "fall0_ui = $&fall0_ui"
echo "rise31_ui = $&rise31_ui"
echo "fall31_ui = $&fall31_ui"
echo "min_ui = $&min_ui"
echo "max_ui = $&max_ui"
echo "step_mv = $&step_mv"
.endc

.end
