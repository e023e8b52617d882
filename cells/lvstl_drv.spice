* LVSTL driver, ODT and ZQ replica on one pad

.subckt lvstl_drv VDD VDDQ VSS din oe odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ pden0 pden1 pden2 pden3 pden4 puen0 puen1 puen2 puen3 puen4 pad

* input split
* The pull-up side gets din through two inverters and the pull-down side
* gets dinb through a pass gate, so both sides have six stages to the pad.
* about 3 fF of din load, a small load for the txser output
XNin0 dinb din VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the NMOS for equal edges, as in the delay table
XPin0 dinb din VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* about FO2 into the NAND2 input
XNin1 din_up dinb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* twice the NMOS
XPin1 din_up dinb VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* pass gate sized as the inverter beside it, for the same delay
XNpass dinb_down VDD dinb VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* pass gate, PMOS half
XPpass dinb_down VSS dinb VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* enables
* minimum size, static during a burst
XNoe oe_n oe VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size
XPoe oe_n oe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum size, up_enable = oe and not odt
Xupen VDD VSS oe_n odt up_enable lvstl_drv_nor2 wp=0.84 wn=0.42

* pull-up data path, up_n low turns the enabled pull-up units on
* The last inverter's NMOS sets how late up_n falls. That keeps the pull-up
* behind the pull-down's turn-off and trims the rise and fall delays at the
* pad to within 28 ps over the process, supply and temperature range.
* series NMOS at 1.6 um for the falling edge that starts a pad rise
Xupnand VDD VSS din_up up_enable up_nand lvstl_drv_nand2 wp=1.2 wn=1.6
* FO3 into the last inverter
Xupbuf VDD VSS up_nand up_buf lvstl_drv_inv wp=2.4 wn=1.6
* drives 5 NOR2 inputs and the wire, about 70 fF, NMOS held back for the trim
Xupdrv VDD VSS up_buf up_n lvstl_drv_inv wp=5.8 wn=2.5
* estimated wire load: up_n runs across the five pull-up units
Cup up_n VSS 20f

* pull-down data path, down_n low turns the enabled pull-down units on
* These edges only need to turn the pull-down off before the pull-up comes
* on, so down_n rises fast and falls slowly.
* wide PMOS for the fast rise of down_aoi
Xdownaoi VDD VSS dinb_down oe odt down_aoi lvstl_drv_aoi21 wp=6 wn=1.2
* strong NMOS into the last inverter's PMOS
Xdownbuf VDD VSS down_aoi down_buf lvstl_drv_inv wp=1.5 wn=3
* 8 um PMOS for a fast turn-off, 2 um NMOS for a slower turn-on
Xdowndrv VDD VSS down_buf down_n lvstl_drv_inv wp=8 wn=2
* estimated wire load: down_n runs across the five pull-down units
Cdown down_n VSS 20f

* pull-down units, 240 ohm each near code 24
Xpd0 VDD VSS pad down_n pden0 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit
Xpd1 VDD VSS pad down_n pden1 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit
Xpd2 VDD VSS pad down_n pden2 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit
Xpd3 VDD VSS pad down_n pden3 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit
Xpd4 VDD VSS pad down_n pden4 pd0 pd1 pd2 pd3 pd4 pd5 lvstl_drv_pdunit

* pull-up units, 480 ohm each near code 24
Xpu0 VDD VDDQ VSS pad up_n puen0 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit
Xpu1 VDD VDDQ VSS pad up_n puen1 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit
Xpu2 VDD VDDQ VSS pad up_n puen2 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit
Xpu3 VDD VDDQ VSS pad up_n puen3 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit
Xpu4 VDD VDDQ VSS pad up_n puen4 pu0 pu1 pu2 pu3 pu4 pu5 lvstl_drv_puunit

* estimated wire load: pad bus across the ten units
Cpad pad VSS 15f
.ends lvstl_drv

* One pull-down unit: a switched NMOS under a trimmed resistor network.
* The network is a base resistor in parallel with six binary trim legs,
* each a resistor over a static switch on its trim bit. The switches are
* groups of 1, 2, 4 ... 32 equal minimum devices, so every leg gives its
* switch the same 11 % of its resistance and the binary ratios hold over
* corners. The resistors widen with the bit, which keeps their area and
* the pad capacitance small.
* We use res_high_po rather than res_generic_po. Its 325 ohm/sq and
* 2 %um mismatch give the 2 % unit matching in a few um2 where
* res_generic_po (48 ohm/sq, 12 %um) would need hundreds, and its
* temperature coefficient is about 40 % smaller.
* The FET takes about 15 % of the unit's drop. It moves +39 % and -34 %
* over corners against about +-18 % for the resistors, and it sits outside
* the trimmed network, so a larger share would need more range and
* coarser steps.
.subckt lvstl_drv_pdunit VDD VSS pad down_n enable t0 t1 t2 t3 t4 t5
* data FET, 35 ohm at VGS = VDD and tt, from a DC run
XN drain gate VSS VSS sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=6.525 as=6.525 pd=45.58 ps=45.58
* slow turn-on, fast turn-off
Xnor VDD VSS down_n enable_n gate lvstl_drv_nor2 wp=2.7 wn=3
* minimum size, static
XNen enable_n enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, static
XPen enable_n enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* base resistor, 288 ohm, sets code 0
* Code 0 must stay 8 % above 48 ohm at ff and -40 C, where the FET is at its
* smallest, so the base is longer than the 278 ohm that gave 5 %.
XRb pad drain VSS sky130_fd_pr__res_high_po w=5.73 l=3.79
* trim legs of 16.9 kohm / 2^k with their switches, 1.5 % of the unit at code 0
* Shortened from 20.5 kohm so that code 63 reaches 8 % below 48 ohm at ss and
* 105 C. The steps near code 0, the largest, grow with the range to about 1.5 %.
XR5 pad leg5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.84
XR4 pad leg4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.85
XR3 pad leg3 VSS sky130_fd_pr__res_high_po w=0.69 l=2.85
XR2 pad leg2 VSS sky130_fd_pr__res_high_po w=0.69 l=6.815
XR1 pad leg1 VSS sky130_fd_pr__res_high_po w=0.35 l=6.54
XR0 pad leg0 VSS sky130_fd_pr__res_high_po w=0.35 l=14.045
* switches, minimum devices of 1.9 kohm
XS5 leg5 t5 drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
XS4 leg4 t4 drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XS3 leg3 t3 drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XS2 leg2 t2 drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XS1 leg1 t1 drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XS0 leg0 t0 drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lvstl_drv_pdunit

* One pull-up unit around 480 ohm, built the same way. The network sits on
* the VDDQ side so that the FET source is the pad and sees VGS = 1.4 V at
* VOH. With less overdrive and body effect this FET moves +53 % and -35 %
* over corners, so the range leans further to the slow side and code 32
* is about 7 % strong at tt.
* The pad follows this gate down as well as up, because the line and the
* far-end ODT pull the pad low once the pull-up lets go, so both gate edges
* set the pad edges. The pad crosses its middle about a threshold below the
* gate, late on a rise and early on a fall, and the threshold moves with
* temperature. Fast gate edges keep that shift small in time.
.subckt lvstl_drv_puunit VDD VDDQ VSS pad up_n enable t0 t1 t2 t3 t4 t5
* data FET, 55 ohm at VGS = 1.4 V and tt, from a DC run
XN drain gate pad VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
* about 60 ps pad edges at tt, 85 ps at ss and -40 C
Xnor VDD VSS up_n enable_n gate lvstl_drv_nor2 wp=3.8 wn=0.84
* minimum size, static
XNen enable_n enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, static
XPen enable_n enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* base resistor, 592 ohm, sets code 0
* Longer than the 566 ohm that left code 0 only 4 % above 96 ohm at ff and
* -40 C, for 8 % there.
XRb VDDQ drain VSS sky130_fd_pr__res_high_po w=5.73 l=9.155
* trim legs of 36.5 kohm / 2^k with their switches, 1.5 % of the unit at code 0
* Shortened from 42.3 kohm so that code 63 reaches 8 % below 96 ohm at ss and
* 105 C.
XR5 VDDQ leg5 VSS sky130_fd_pr__res_high_po w=2.85 l=8.075
XR4 VDDQ leg4 VSS sky130_fd_pr__res_high_po w=1.41 l=8.025
XR3 VDDQ leg3 VSS sky130_fd_pr__res_high_po w=0.69 l=7.91
XR2 VDDQ leg2 VSS sky130_fd_pr__res_high_po w=0.69 l=16.935
XR1 VDDQ leg1 VSS sky130_fd_pr__res_high_po w=0.35 l=16.125
XR0 VDDQ leg0 VSS sky130_fd_pr__res_high_po w=0.35 l=33.215
* switches at the FET end, near 0.5 V where VGS is still 1.3 V, devices
* of 2.4 kohm
XS5 drain t5 leg5 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=32 m=32
XS4 drain t4 leg4 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=16 m=16
XS3 drain t3 leg3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=8 m=8
XS2 drain t2 leg2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=4 m=4
XS1 drain t1 leg1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=2 m=2
XS0 drain t0 leg0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends lvstl_drv_puunit

* gates
* Sizes come from the instance. In the NOR2 the data input a drives the PMOS
* next to the output, so the static input's PMOS keeps the middle node
* charged.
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
