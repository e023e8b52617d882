LVSTL driver: impedance over the trim codes, levels, pad edges and delay
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/lvstl_drv.spice"
.include "../cells/pad_esd.spice"

* supplies
* The driver has its own VDD source so that its pre-driver energy can be read.
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vvddd vddd 0 {vdd}

* data input
* A bench inverter from a 50 ps PWL behind 100 ohm stands in for the txser
* output. The inverter input is a DC source under the PWL, so the DC steps
* set din with the DC source and the transient runs with it at 0 V. The
* pattern holds din high through the oe step at 0.5 ns, falls at 2 ns,
* rises at 7 ns, falls at 12 ns, and from 13 ns carries 32 PRBS7 bits with
* 16 transitions.
Vindc indc 0 dc 0
Vinpwl insrc indc pwl(0n 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd}
+ 13.625n {vdd} 13.675n 0 15.5n 0 15.55n {vdd} 16.125n {vdd} 16.175n 0 16.75n 0 16.8n {vdd}
+ 17.375n {vdd} 17.425n 0 18n 0 18.05n {vdd} 19.25n {vdd} 19.3n 0 22.375n 0 22.425n {vdd}
+ 23n {vdd} 23.05n 0 23.625n 0 23.675n {vdd} 26.125n {vdd} 26.175n 0 28n 0 28.05n {vdd}
+ 29.875n {vdd} 29.925n 0 30.5n 0 30.55n {vdd} 31.75n {vdd} 31.8n 0 32.375n 0 32.425n {vdd})
Rin insrc inb 100
XNin dinsrc inb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPin dinsrc inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdinsense dinsrc din 0

* output enable
* oe rises at 0.5 ns in the transient, with din high, to time the enable.
Voedc oedc 0 dc 0
Voepwl oesrc oedc pwl(0 0 0.5n 0 0.55n {vdd})
Roe oesrc oe 1k

* static controls, 1 kohm each
Vodt odts 0 dc 0
Rodt odts odt 1k
Vpd0 pd0s 0 dc 0
Vpd1 pd1s 0 dc 0
Vpd2 pd2s 0 dc 0
Vpd3 pd3s 0 dc 0
Vpd4 pd4s 0 dc 0
Vpd5 pd5s 0 dc {vdd}
Rpd0 pd0s pd0 1k
Rpd1 pd1s pd1 1k
Rpd2 pd2s pd2 1k
Rpd3 pd3s pd3 1k
Rpd4 pd4s pd4 1k
Rpd5 pd5s pd5 1k
Vpu0 pu0s 0 dc 0
Vpu1 pu1s 0 dc 0
Vpu2 pu2s 0 dc 0
Vpu3 pu3s 0 dc 0
Vpu4 pu4s 0 dc 0
Vpu5 pu5s 0 dc {vdd}
Rpu0 pu0s pu0 1k
Rpu1 pu1s pu1 1k
Rpu2 pu2s pu2 1k
Rpu3 pu3s pu3 1k
Rpu4 pu4s pu4 1k
Rpu5 pu5s pu5 1k
* unit 0 has its own enable, units 1 to 4 share one
Vpden0 pden0s 0 dc {vdd}
Vpden pdens 0 dc {vdd}
Vpuen0 puen0s 0 dc {vdd}
Vpuen puens 0 dc {vdd}
Rpden0 pden0s pden0 1k
Rpden pdens pden 1k
Rpuen0 puen0s puen0 1k
Rpuen puens puen 1k

Xdut vddd vddq 0 din oe odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ pden0 pden pden pden pden puen0 puen puen puen puen dutpad lvstl_drv
Vpadsense dutpad pad 0

* pad, receiver and line
* The read receiver on the same pad is an estimated 20 fF of gate and wire.
Xpad vddq 0 pad pad_esd
Crx pad 0 20f
T1 pad 0 far 0 z0=40 td=400p rel=10
Cfar far 0 400f
Rfar far 0 48

* impedance source
* Rforce is 1 mohm while the pad is held (VDDQ/3 for impedance, VDDQ/6 for
* capacitance) and 1 Tohm otherwise.
Vforce forcesrc 0 dc {vddq/3}
Rforce forcesrc pad 1e12

.control
set noaskquit

* Every analysis opens a new plot, so values kept from one analysis to the
* next live in the constants plot and are set by index.
let vdd_v = 0
let vddq_v = 0
let code = 0
let rpd = 0*vector(64) - 1
let rpu = 0*vector(64) - 1
let r_pd_unit_ohm = 0
let r_pu_unit_ohm = 0
let pd_code_48 = 0
let pu_code_96 = 0
let voh_v = 0
let vol_v = 0
let voh_cal_v = 0
let vol_cal_v = 0
let r_odt_cal_ohm = 0
let hiz_leak_na = 0
let pad_cap_odt_ff = 0
let pad_cap_hiz_ff = 0
let pd_room_code0_pct = -100
let pd_room_code63_pct = -100
let pu_room_code0_pct = -100
let pu_room_code63_pct = -100
let trim_room_min_pct = -100

op
let vdd_v[0] = v(vdd)
let vddq_v[0] = v(vddq)

* one pull-down unit at code 32, through odt
alter rforce r = 1e-3
alter vpden dc = 0
alter vpuen dc = 0
alter vpuen0 dc = 0
alter vodt dc = $&vdd_v
op
let r_pd_unit_ohm[0] = v(pad)/(-i(vpadsense))

* one pull-up unit at code 32, oe and din high
alter vodt dc = 0
alter voedc dc = $&vdd_v
alter vpuen0 dc = $&vdd_v
alter vpden0 dc = 0
op
let r_pu_unit_ohm[0] = (vddq_v - v(pad))/i(vpadsense)

* trim sweeps, five units each, pull-up with din high and pull-down with din low
alter vpden0 dc = $&vdd_v
alter vpden dc = $&vdd_v
alter vpuen dc = $&vdd_v
while code < 64
  let b0 = vdd_v*(code - 2*floor(code/2))
  let b1 = vdd_v*(floor(code/2) - 2*floor(code/4))
  let b2 = vdd_v*(floor(code/4) - 2*floor(code/8))
  let b3 = vdd_v*(floor(code/8) - 2*floor(code/16))
  let b4 = vdd_v*(floor(code/16) - 2*floor(code/32))
  let b5 = vdd_v*floor(code/32)
  alter vpd0 dc = $&b0
  alter vpd1 dc = $&b1
  alter vpd2 dc = $&b2
  alter vpd3 dc = $&b3
  alter vpd4 dc = $&b4
  alter vpd5 dc = $&b5
  alter vpu0 dc = $&b0
  alter vpu1 dc = $&b1
  alter vpu2 dc = $&b2
  alter vpu3 dc = $&b3
  alter vpu4 dc = $&b4
  alter vpu5 dc = $&b5
  alter vindc dc = 0
  op
  let rpu[code] = (vddq_v - v(pad))/i(vpadsense)
  alter vindc dc = $&vdd_v
  op
  let rpd[code] = v(pad)/(-i(vpadsense))
  let code[0] = code + 1
end

* sweep check
if vecmin(rpd) < 1 or vecmax(rpd) > 1e4 or vecmin(rpu) < 1 or vecmax(rpu) > 1e4
  echo "error: a trim sweep point is missing or outside 1 ohm to 10 kohm, no figures"
  quit 1
end

* room at both ends of the trim
let pd_room_code0_pct[0] = 100*(rpd[0] - 48)/48
let pd_room_code63_pct[0] = 100*(48 - rpd[63])/48
let pu_room_code0_pct[0] = 100*(rpu[0] - 96)/96
let pu_room_code63_pct[0] = 100*(96 - rpu[63])/96
let pd_room = min(pd_room_code0_pct, pd_room_code63_pct)
let pu_room = min(pu_room_code0_pct, pu_room_code63_pct)
let trim_room_min_pct[0] = min(pd_room, pu_room)

* codes nearest 48 ohm down and 96 ohm up
let code[0] = 1
while code < 64
  if abs(rpd[code] - 48) < abs(rpd[pd_code_48] - 48)
    let pd_code_48[0] = code
  end
  if abs(rpu[code] - 96) < abs(rpu[pu_code_96] - 96)
    let pu_code_96[0] = code
  end
  let code[0] = code + 1
end

* levels into the far-end 48 ohm, code 32
alter rforce r = 1e12
alter vpd0 dc = 0
alter vpd1 dc = 0
alter vpd2 dc = 0
alter vpd3 dc = 0
alter vpd4 dc = 0
alter vpd5 dc = $&vdd_v
alter vpu0 dc = 0
alter vpu1 dc = 0
alter vpu2 dc = 0
alter vpu3 dc = 0
alter vpu4 dc = 0
alter vpu5 dc = $&vdd_v
alter vindc dc = 0
op
let voh_v[0] = v(far)
alter vindc dc = $&vdd_v
op
let vol_v[0] = v(far)

* found codes from here on
let code[0] = pd_code_48
let b0 = vdd_v*(code - 2*floor(code/2))
let b1 = vdd_v*(floor(code/2) - 2*floor(code/4))
let b2 = vdd_v*(floor(code/4) - 2*floor(code/8))
let b3 = vdd_v*(floor(code/8) - 2*floor(code/16))
let b4 = vdd_v*(floor(code/16) - 2*floor(code/32))
let b5 = vdd_v*floor(code/32)
alter vpd0 dc = $&b0
alter vpd1 dc = $&b1
alter vpd2 dc = $&b2
alter vpd3 dc = $&b3
alter vpd4 dc = $&b4
alter vpd5 dc = $&b5
let code[0] = pu_code_96
let b0 = vdd_v*(code - 2*floor(code/2))
let b1 = vdd_v*(floor(code/2) - 2*floor(code/4))
let b2 = vdd_v*(floor(code/4) - 2*floor(code/8))
let b3 = vdd_v*(floor(code/8) - 2*floor(code/16))
let b4 = vdd_v*(floor(code/16) - 2*floor(code/32))
let b5 = vdd_v*floor(code/32)
alter vpu0 dc = $&b0
alter vpu1 dc = $&b1
alter vpu2 dc = $&b2
alter vpu3 dc = $&b3
alter vpu4 dc = $&b4
alter vpu5 dc = $&b5
alter vindc dc = 0
op
let voh_cal_v[0] = v(far)
alter vindc dc = $&vdd_v
op
let vol_cal_v[0] = v(far)

* ODT at the found code, then both sides off
alter rforce r = 1e-3
alter voedc dc = 0
alter vodt dc = $&vdd_v
op
let r_odt_cal_ohm[0] = v(pad)/(-i(vpadsense))
alter vodt dc = 0
op
let hiz_leak_na[0] = 1e9*abs(i(vpadsense))

* pad capacitance of the driver alone at VDDQ/6 and 800 MHz, ODT and off
let vmid = vddq_v/6
alter vforce dc = $&vmid
alter @vforce[acmag] = 1
alter vodt dc = $&vdd_v
ac lin 1 800meg 800meg
let admittance = i(vpadsense)/v(pad)
let pad_cap_odt_ff[0] = -1e15*imag(admittance)/(2*pi*800e6)
alter vodt dc = 0
ac lin 1 800meg 800meg
let admittance = i(vpadsense)/v(pad)
let pad_cap_hiz_ff[0] = -1e15*imag(admittance)/(2*pi*800e6)
alter @vforce[acmag] = 0

* transient at the found codes, oe low at the start
alter rforce r = 1e12
alter vindc dc = 0
tran 10p 33.5n

* oe step with din high, to 90 % of the level before the reflection returns
let mid = vdd_v/2
meas tran oe_t when v(oe)=$&mid rise=1
meas tran oe_start when v(pad)=0.04 rise=1
let t = oe_start + 500p
meas tran oe_level find v(pad) at=$&t
let threshold = 0.5*oe_level
meas tran oe_pad_mid when v(pad)=$&threshold rise=1
let threshold = 0.9*oe_level
meas tran oe_pad_t when v(pad)=$&threshold rise=1
let toe_on_ps = 1e12*(oe_pad_t - oe_t)

* pad fall after 2 ns
meas tran fall_high find v(pad) at=1.95n
let threshold = fall_high - 0.04
meas tran fall_start when v(pad)=$&threshold fall=1 td=2n
let t = fall_start + 500p
meas tran fall_low find v(pad) at=$&t
let threshold = fall_high - 0.2*(fall_high - fall_low)
meas tran fall_20 when v(pad)=$&threshold fall=1 td=2n
let threshold = fall_high - 0.5*(fall_high - fall_low)
meas tran fall_50 when v(pad)=$&threshold fall=1 td=2n
let threshold = fall_high - 0.8*(fall_high - fall_low)
meas tran fall_80 when v(pad)=$&threshold fall=1 td=2n
meas tran din_fall when v(din)=$&mid fall=1 td=2n

* pad rise after 7 ns
meas tran rise_low find v(pad) at=6.95n
let threshold = rise_low + 0.04
meas tran rise_start when v(pad)=$&threshold rise=1 td=7n
let t = rise_start + 500p
meas tran rise_high find v(pad) at=$&t
let threshold = rise_low + 0.2*(rise_high - rise_low)
meas tran rise_20 when v(pad)=$&threshold rise=1 td=7n
let threshold = rise_low + 0.5*(rise_high - rise_low)
meas tran rise_50 when v(pad)=$&threshold rise=1 td=7n
let threshold = rise_low + 0.8*(rise_high - rise_low)
meas tran rise_80 when v(pad)=$&threshold rise=1 td=7n
meas tran din_rise when v(din)=$&mid rise=1 td=7n

* every edge in its window, since a crossing that a measure missed or took from the wrong
* edge would pass into the figures unseen
let missed = 0
if din_fall < 2n or din_fall > 2.5n or fall_20 < din_fall or fall_80 < fall_50 or fall_50 < fall_20 or fall_80 > 3n
  let missed = 1
end
if din_rise < 7n or din_rise > 7.5n or rise_20 < din_rise or rise_80 < rise_50 or rise_50 < rise_20 or rise_80 > 8n
  let missed = 1
end
if oe_pad_t < oe_t or oe_pad_t > 2n
  let missed = 1
end
if missed > 0
  echo "error: a din or pad edge lies outside its window, no figures"
  quit 1
end
let trise_ps = 1e12*(rise_80 - rise_20)
let tfall_ps = 1e12*(fall_80 - fall_20)
let tdelay_rise_ps = 1e12*(rise_50 - din_rise)
let tdelay_fall_ps = 1e12*(fall_50 - din_fall)
let tdelay_skew_ps = tdelay_rise_ps - tdelay_fall_ps
let oe_lead_ps = 1e12*(oe_pad_mid - oe_t) - tdelay_rise_ps
let swing_rise_v = rise_high - rise_low
let swing_fall_v = fall_high - fall_low

* din charge over one rising and one falling edge
meas tran q_rise integ i(vdinsense) from=6.9n to=7.6n
meas tran q_fall integ i(vdinsense) from=1.9n to=2.6n
let din_cap_ff = 1e15*(q_rise - q_fall)/(2*vdd_v)

* pre-driver energy over the 32 PRBS bits
meas tran q_vdd integ i(vvddd) from=13n to=33n
let predriver_pj_per_bit = -1e12*vdd_v*q_vdd/32

* results
let r_pd48_code0_ohm = rpd[0]
let r_pd48_code32_ohm = rpd[32]
let r_pd48_code63_ohm = rpd[63]
let r_pu96_code0_ohm = rpu[0]
let r_pu96_code32_ohm = rpu[32]
let r_pu96_code63_ohm = rpu[63]
let r_pd48_cal_ohm = rpd[pd_code_48]
let r_pu96_cal_ohm = rpu[pu_code_96]
let pd_step = 100*(rpd[0,62] - rpd[1,63])/rpd[1,63]
let pd_step_max_pct = vecmax(pd_step)
let pd_step_min_pct = vecmin(pd_step)
let pu_step = 100*(rpu[0,62] - rpu[1,63])/rpu[1,63]
let pu_step_max_pct = vecmax(pu_step)
let pu_step_min_pct = vecmin(pu_step)

* step from the found code to the next stronger one, the search's LSB
let code[0] = min(pd_code_48, 62)
let pd_step_cal_pct = 100*(rpd[code] - rpd[code + 1])/rpd[code + 1]
let code[0] = min(pu_code_96, 62)
let pu_step_cal_pct = 100*(rpu[code] - rpu[code + 1])/rpu[code + 1]

echo "r_pd_unit_ohm = $&r_pd_unit_ohm"
echo "r_pu_unit_ohm = $&r_pu_unit_ohm"
echo "r_pd48_code0_ohm = $&r_pd48_code0_ohm"
echo "r_pd48_code32_ohm = $&r_pd48_code32_ohm"
echo "r_pd48_code63_ohm = $&r_pd48_code63_ohm"
echo "r_pu96_code0_ohm = $&r_pu96_code0_ohm"
echo "r_pu96_code32_ohm = $&r_pu96_code32_ohm"
echo "r_pu96_code63_ohm = $&r_pu96_code63_ohm"
echo "pd_step_max_pct = $&pd_step_max_pct"
echo "pd_step_min_pct = $&pd_step_min_pct"
echo "pu_step_max_pct = $&pu_step_max_pct"
echo "pu_step_min_pct = $&pu_step_min_pct"
echo "pd_step_cal_pct = $&pd_step_cal_pct"
echo "pu_step_cal_pct = $&pu_step_cal_pct"
echo "pd_room_code0_pct = $&pd_room_code0_pct"
echo "pd_room_code63_pct = $&pd_room_code63_pct"
echo "pu_room_code0_pct = $&pu_room_code0_pct"
echo "pu_room_code63_pct = $&pu_room_code63_pct"
echo "trim_room_min_pct = $&trim_room_min_pct"
echo "pd_code_48 = $&pd_code_48"
echo "pu_code_96 = $&pu_code_96"
echo "r_pd48_cal_ohm = $&r_pd48_cal_ohm"
echo "r_pu96_cal_ohm = $&r_pu96_cal_ohm"
echo "voh_v = $&voh_v"
echo "vol_v = $&vol_v"
echo "voh_cal_v = $&voh_cal_v"
echo "vol_cal_v = $&vol_cal_v"
echo "r_odt_cal_ohm = $&r_odt_cal_ohm"
echo "hiz_leak_na = $&hiz_leak_na"
echo "pad_cap_odt_ff = $&pad_cap_odt_ff"
echo "pad_cap_hiz_ff = $&pad_cap_hiz_ff"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "tdelay_rise_ps = $&tdelay_rise_ps"
echo "tdelay_fall_ps = $&tdelay_fall_ps"
echo "tdelay_skew_ps = $&tdelay_skew_ps"
echo "swing_rise_v = $&swing_rise_v"
echo "swing_fall_v = $&swing_fall_v"
echo "toe_on_ps = $&toe_on_ps"
echo "oe_lead_ps = $&oe_lead_ps"
echo "din_cap_ff = $&din_cap_ff"
echo "predriver_pj_per_bit = $&predriver_pj_per_bit"
.endc
.end
