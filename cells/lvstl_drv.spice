* LVSTL driver, ODT and ZQ replica: NMOS legs with res_high_po, trimmed by pd and pu

.subckt lvstl_drv VDD VDDQ VSS din oe odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ pden0 pden1 pden2 pden3 pden4 puen0 puen1 puen2 puen3 puen4 pad

* input split
* A pass gate stands in for an inverter on the pull-down side, so that both
* sides see the same number of stages and rise and fall delays match.
* din load about 5 fF, small for the txser output stage
XNin0 dinb din VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the NMOS for equal edges
XPin0 dinb din VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* FO2 into the NAND2 input
XNin1 dint dinb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* twice the NMOS for equal edges
XPin1 dint dinb VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* pass gate sized to the inverter beside it
XNpass dinbd VDD dinb VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* pass gate sized to the inverter beside it
XPpass dinbd VSS dinb VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* static enables
* minimum size, oe and odt settle before a burst
XNoeb oeb oe VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size
XPoeb oeb oe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenup VDD VSS oeb odt enup lvstl_drv_nor2 wp=0.84 wn=0.42

* pull-up data path: upb low turns the selected pull-up legs on
Xnandup VDD VSS dint enup upb1 lvstl_drv_nand2 wp=1.2 wn=1.2
Xbufup1 VDD VSS upb1 upb2 lvstl_drv_inv wp=3.4 wn=1.7
Xbufup2 VDD VSS upb2 upb lvstl_drv_inv wp=13 wn=6.5
* estimated wire load: upb runs across the five pull-up units
Cupb upb VSS 20f

* pull-down data path: dnb low turns the selected pull-down legs on
Xaoidn VDD VSS dinbd oe odt dnb1 lvstl_drv_aoi21 wp=2.4 wn=1.2
Xbufdn1 VDD VSS dnb1 dnb2 lvstl_drv_inv wp=3.4 wn=1.7
Xbufdn2 VDD VSS dnb2 dnb lvstl_drv_inv wp=13 wn=6.5
* estimated wire load: dnb runs across the five pull-down units
Cdnb dnb VSS 20f

* pull-down units, 240 ohm each at code 32
Xpd0 VDD VSS pad dnb pden0 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit
Xpd1 VDD VSS pad dnb pden1 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit
Xpd2 VDD VSS pad dnb pden2 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit
Xpd3 VDD VSS pad dnb pden3 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit
Xpd4 VDD VSS pad dnb pden4 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit

* pull-up units, 480 ohm each at code 32
Xpu0 VDD VDDQ VSS pad upb puen0 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit
Xpu1 VDD VDDQ VSS pad upb puen1 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit
Xpu2 VDD VDDQ VSS pad upb puen2 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit
Xpu3 VDD VDDQ VSS pad upb puen3 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit
Xpu4 VDD VDDQ VSS pad upb puen4 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit

* estimated wire load: pad bus across the ten units
Cpad pad VSS 15f
.ends lvstl_drv

* One pull-down unit: a base leg and six binary trim legs.
* Conductance is 0.69 + 0.0098 code of the unit's nominal at tt, so code 32
* is 240 ohm and codes 0 to 63 span -31 % to +31 %. In each leg the
* resistor takes 75 % of the drop, which keeps the corner spread of a leg
* near +-23 % (the FET alone moves +39 % and -34 %).
.subckt lvstl_drv_pdunit VDD VSS pad dnb en t0 t1 t2 t3 t4 t5
* base leg, 348 ohm
Xbase VDD VSS pad dnb en VDD lvstl_drv_pdleg wfet=9.32 wres=5.73 lres=3.32 wp=4.4 wn=1.5
* 32 steps, 765 ohm
Xbit5 VDD VSS pad dnb en t5 lvstl_drv_pdleg wfet=4.24 wres=2.85 lres=3.77 wp=2.0 wn=0.68
* 16 steps, 1.53 kohm
Xbit4 VDD VSS pad dnb en t4 lvstl_drv_pdleg wfet=2.12 wres=1.41 lres=3.77 wp=1.0 wn=0.42
* 8 steps, 3.06 kohm
Xbit3 VDD VSS pad dnb en t3 lvstl_drv_pdleg wfet=1.06 wres=0.69 lres=3.75 wp=0.5 wn=0.42
* 4 steps, 6.12 kohm
Xbit2 VDD VSS pad dnb en t2 lvstl_drv_pdleg wfet=0.53 wres=0.35 lres=3.64 wp=0.42 wn=0.42
* 2 steps, 12.2 kohm, minimum FET so the resistor takes more of the drop
Xbit1 VDD VSS pad dnb en t1 lvstl_drv_pdleg wfet=0.42 wres=0.35 lres=9.38 wp=0.42 wn=0.42
* 1 step, 24.5 kohm, minimum FET
Xbit0 VDD VSS pad dnb en t0 lvstl_drv_pdleg wfet=0.42 wres=0.35 lres=21.66 wp=0.42 wn=0.42
.ends lvstl_drv_pdunit

* One pull-up unit, the same code law around 480 ohm. The resistor sits on
* the VDDQ side so that the FET source is the pad and sees VGS = 1.4 V at
* VOH. It takes 80 % of the drop, because the FET with less overdrive and
* body effect moves more over corners (+53 % and -35 %).
.subckt lvstl_drv_puunit VDD VDDQ VSS pad upb en t0 t1 t2 t3 t4 t5
* base leg, 696 ohm
Xbase VDD VDDQ VSS pad upb en VDD lvstl_drv_puleg wfet=9.15 wres=5.73 lres=8.53 wp=4.4 wn=1.5
* 32 steps, 1.53 kohm
Xbit5 VDD VDDQ VSS pad upb en t5 lvstl_drv_puleg wfet=4.16 wres=2.85 lres=9.48 wp=2.0 wn=0.68
* 16 steps, 3.06 kohm
Xbit4 VDD VDDQ VSS pad upb en t4 lvstl_drv_puleg wfet=2.08 wres=1.41 lres=9.41 wp=1.0 wn=0.42
* 8 steps, 6.12 kohm
Xbit3 VDD VDDQ VSS pad upb en t3 lvstl_drv_puleg wfet=1.04 wres=0.69 lres=9.27 wp=0.5 wn=0.42
* 4 steps, 12.2 kohm
Xbit2 VDD VDDQ VSS pad upb en t2 lvstl_drv_puleg wfet=0.52 wres=0.35 lres=8.86 wp=0.42 wn=0.42
* 2 steps, 24.5 kohm, minimum FET
Xbit1 VDD VDDQ VSS pad upb en t1 lvstl_drv_puleg wfet=0.42 wres=0.35 lres=20.56 wp=0.42 wn=0.42
* 1 step, 49 kohm, minimum FET
Xbit0 VDD VDDQ VSS pad upb en t0 lvstl_drv_puleg wfet=0.42 wres=0.35 lres=45.14 wp=0.42 wn=0.42
.ends lvstl_drv_puunit

* pull-down leg: pad, resistor, NMOS to VSS
* The leg gate is a NOR2 of the shared data line and the leg's static enable.
* Its series PMOS set a slow turn-on and its NMOS a fast turn-off, so the
* pull-up and pull-down never conduct together.
.subckt lvstl_drv_pdleg VDD VSS pad dnb en trim wfet=1 wres=0.35 lres=1 wp=0.42 wn=0.42
* leg resistor, sized by the unit
XR pad drain VSS sky130_fd_pr__res_high_po w={wres} l={lres}
* leg FET, a quarter of the leg resistance at VGS = VDD
XN drain gate VSS VSS sky130_fd_pr__nfet_01v8 w={wfet} l=0.15 ad={0.29*wfet} as={0.29*wfet} pd={2*(wfet+0.29)} ps={2*(wfet+0.29)}
Xnor VDD VSS dnb enb gate lvstl_drv_nor2 wp={wp} wn={wn}
Xnand VDD VSS en trim enb lvstl_drv_nand2 wp=0.42 wn=0.42
.ends lvstl_drv_pdleg

* pull-up leg: VDDQ, resistor, NMOS to the pad
.subckt lvstl_drv_puleg VDD VDDQ VSS pad upb en trim wfet=1 wres=0.35 lres=1 wp=0.42 wn=0.42
* leg resistor, sized by the unit
XR VDDQ drain VSS sky130_fd_pr__res_high_po w={wres} l={lres}
* leg FET, a fifth of the leg resistance at VGS = 1.4 V
XN drain gate pad VSS sky130_fd_pr__nfet_01v8 w={wfet} l=0.15 ad={0.29*wfet} as={0.29*wfet} pd={2*(wfet+0.29)} ps={2*(wfet+0.29)}
Xnor VDD VSS upb enb gate lvstl_drv_nor2 wp={wp} wn={wn}
Xnand VDD VSS en trim enb lvstl_drv_nand2 wp=0.42 wn=0.42
.ends lvstl_drv_puleg

* gates
* Sizes come from the instance. The NOR2 data input a drives the PMOS next
* to the output, so the static input's PMOS keeps the middle node charged.
.subckt lvstl_drv_inv VDD VSS a y wp=0.84 wn=0.42
* sized by the caller
XP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized by the caller
XN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends lvstl_drv_inv

.subckt lvstl_drv_nor2 VDD VSS a b y wp=0.84 wn=0.42
* sized by the caller
XPa y a mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized by the caller
XPb mid b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized by the caller
XNa y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sized by the caller
XNb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends lvstl_drv_nor2

.subckt lvstl_drv_nand2 VDD VSS a b y wp=0.42 wn=0.42
* sized by the caller
XPa y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized by the caller
XPb y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized by the caller
XNa y a mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sized by the caller
XNb mid b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends lvstl_drv_nand2

* y = not (a1 and a2 or b)
.subckt lvstl_drv_aoi21 VDD VSS a1 a2 b y wp=0.84 wn=0.42
* sized by the caller
XPa1 mid a1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized by the caller
XPa2 mid a2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized by the caller
XPb y b mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized by the caller
XNa1 y a1 low VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sized by the caller
XNa2 low a2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* sized by the caller
XNb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends lvstl_drv_aoi21
