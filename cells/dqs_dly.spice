* dqs_dly: DQS delay line of switched MOS loads, 128 codes, clk and clkb

.subckt dqs_dly VDD VSS in dl0 dl1 dl2 dl3 dl4 dl5 dl6 clk clkb

* top bits to thermometer, t<n> high for dl6..dl4 >= n
Xt1 t1b dl4 dl5 dl6 VDD VSS dqs_dly_nor3
Xt2 t2b dl5 dl6 VDD VSS dqs_dly_nor2
Xt3 t3b dl5 dl4 dl6 VDD VSS dqs_dly_aoi21
Xt5 t5b dl5 dl4 dl6 VDD VSS dqs_dly_oai21
Xt6 t6b dl5 dl6 VDD VSS dqs_dly_nand2
Xt7 t7b dl4 dl5 dl6 VDD VSS dqs_dly_nand3
Xte1 t1 t1b VDD VSS dqs_dly_invmin
Xte2 t2 t2b VDD VSS dqs_dly_invmin
Xte3 t3 t3b VDD VSS dqs_dly_invmin
Xte5 t5 t5b VDD VSS dqs_dly_invmin
Xte6 t6 t6b VDD VSS dqs_dly_invmin
Xte7 t7 t7b VDD VSS dqs_dly_invmin

* input buffer
Xin x0 in VDD VSS dqs_dly_inv

* delay stages
* The binary groups sit on the first pair of stages and each thermometer group
* on the next free pair, so a group that turns on always has one loaded
* neighbour, as the binary groups it replaces do. This keeps the steps at
* codes 16, 32 ... 112 close to the others.
Xs1 x1 x0 VDD VSS dqs_dly_inv
Xl1a x1 dl3 VDD VSS dqs_dly_load4
Xl1b x1 dl2 VDD VSS dqs_dly_load2
Xl1c x1 dl1 VDD VSS dqs_dly_load1
Xl1d x1 dl0 VDD VSS dqs_dly_load1
Xs2 x2 x1 VDD VSS dqs_dly_inv
Xl2a x2 dl3 VDD VSS dqs_dly_load4
Xl2b x2 dl2 VDD VSS dqs_dly_load2
Xl2c x2 dl1 VDD VSS dqs_dly_load1
Xl2d x2 VSS VDD VSS dqs_dly_load1  $ keeps x2 loaded like x1
Xs3 x3 x2 VDD VSS dqs_dly_inv
Xl3 x3 t1 VDD VSS dqs_dly_load8
Xs4 x4 x3 VDD VSS dqs_dly_inv
Xl4 x4 t1 VDD VSS dqs_dly_load8
Xs5 x5 x4 VDD VSS dqs_dly_inv
Xl5 x5 t2 VDD VSS dqs_dly_load8
Xs6 x6 x5 VDD VSS dqs_dly_inv
Xl6 x6 t2 VDD VSS dqs_dly_load8
Xs7 x7 x6 VDD VSS dqs_dly_inv
Xl7 x7 t3 VDD VSS dqs_dly_load8
Xs8 x8 x7 VDD VSS dqs_dly_inv
Xl8 x8 t3 VDD VSS dqs_dly_load8
Xs9 x9 x8 VDD VSS dqs_dly_inv
Xl9 x9 dl6 VDD VSS dqs_dly_load8
Xs10 x10 x9 VDD VSS dqs_dly_inv
Xl10 x10 dl6 VDD VSS dqs_dly_load8
Xs11 x11 x10 VDD VSS dqs_dly_inv
Xl11 x11 t5 VDD VSS dqs_dly_load8
Xs12 x12 x11 VDD VSS dqs_dly_inv
Xl12 x12 t5 VDD VSS dqs_dly_load8
Xs13 x13 x12 VDD VSS dqs_dly_inv
Xl13 x13 t6 VDD VSS dqs_dly_load8
Xs14 x14 x13 VDD VSS dqs_dly_inv
Xl14 x14 t6 VDD VSS dqs_dly_load8
Xs15 x15 x14 VDD VSS dqs_dly_inv
Xl15 x15 t7 VDD VSS dqs_dly_load8
Xs16 x16 x15 VDD VSS dqs_dly_inv
Xl16 x16 t7 VDD VSS dqs_dly_load8

* two stages with groups that are always off, so the last pair drives the same
* next stage as every other pair
Xs17 x17 x16 VDD VSS dqs_dly_inv
Xl17 x17 VSS VDD VSS dqs_dly_load8
Xs18 x18 x17 VDD VSS dqs_dly_inv
Xl18 x18 VSS VDD VSS dqs_dly_load8
Xsplit_n xs x18 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out 3 into the splitter
Xsplit_p xs x18 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ rise and fall of clk balanced at tt

* splitter
* clk takes the inverter so that its path has inverters only, and the pass gate
* stands in for one inversion on the clkb side.
Xinv_n p xs VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fan-out 3 into the driver
Xinv_p p xs VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice inv_n
Xpass_n q VDD xs VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ small, holds q's fall back to p's rise
Xpass_p q VSS xs VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ carries q's rise, matched to p's fall
Xkeep1 q p VDD VSS dqs_dly_keep
Xkeep2 p q VDD VSS dqs_dly_keep

* output drivers
Xclk_n clk p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 50 fF: sa_latch clock, deser4 clock, route
Xclk_p clk p VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ rise and fall of clk balanced at tt
Xclkb_n clkb q VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as clk_n
Xclkb_p clkb q VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ as clk_p
.ends dqs_dly

* unit loads
* A load is the gate of a native NMOS on the node, whose source and drain form a
* plate that a static inverter pulls low when the code turns the load on and
* holds high when it is off. A native channel forms almost at once on a low
* plate, so the load counts over nearly the whole swing, and a high plate keeps
* it depleted. Every code step is one device of 1.5 x 0.9 um with its own pair
* of plate devices, and a group is that many in parallel. A holder shared by a
* group is weaker per unit and lets the off plate follow the node, and such a
* group counted about 10 % more per unit than single units.
.subckt dqs_dly_load1 x en VDD VSS
Xc plate x plate VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ one step, about 11 ps at tt, and L 0.9 keeps the overlap that loads an off unit small
Xdn plate en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ twice minimum, clear of the narrow-width loss at 0.42 um
Xdp plate en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum, holds an off plate at VDD through the edge
.ends dqs_dly_load1

.subckt dqs_dly_load2 x en VDD VSS
Xc plate x plate VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2  $ 2 steps
Xdn plate en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2  $ as load1
Xdp plate en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  $ as load1
.ends dqs_dly_load2

.subckt dqs_dly_load4 x en VDD VSS
Xc plate x plate VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4  $ 4 steps
Xdn plate en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4  $ as load1
Xdp plate en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ as load1
.ends dqs_dly_load4

.subckt dqs_dly_load8 x en VDD VSS
Xc plate x plate VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8  $ 8 steps
Xdn plate en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8  $ as load1
Xdp plate en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ as load1
.ends dqs_dly_load8

* 1 um drive: about 2.1 ps/fF falling and 2.8 ps/fF rising at tt (inverter table)
.subckt dqs_dly_inv y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eight units give about 85 ps at tt
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ rise and fall slopes closer than at 2 um
.ends dqs_dly_inv

.subckt dqs_dly_invmin y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
.ends dqs_dly_invmin

.subckt dqs_dly_keep y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, pulls p and q to one crossing
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak, twice n
.ends dqs_dly_keep

.subckt dqs_dly_nor2 y a b VDD VSS
Xna y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpa m a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpb y b m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
.ends dqs_dly_nor2

.subckt dqs_dly_nor3 y a b c VDD VSS
Xna y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xnc y c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpa m1 a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpb m2 b m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpc y c m2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
.ends dqs_dly_nor3

.subckt dqs_dly_nand2 y a b VDD VSS
Xna m a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xnb y b m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
.ends dqs_dly_nand2

.subckt dqs_dly_nand3 y a b c VDD VSS
Xna m1 a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xnb m2 b m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xnc y c m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpc y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
.ends dqs_dly_nand3

* y = not(a1 and a2 or b)
.subckt dqs_dly_aoi21 y a1 a2 b VDD VSS
Xna1 m a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xna2 y a2 m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpa1 u a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpa2 u a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpb y b u VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
.ends dqs_dly_aoi21

* y = not((a1 or a2) and b)
.subckt dqs_dly_oai21 y a1 a2 b VDD VSS
Xna1 m a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xna2 m a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xnb y b m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpa1 u a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpa2 y a2 u VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
.ends dqs_dly_oai21
