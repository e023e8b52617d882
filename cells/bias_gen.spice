* Constant-gm bias, four cascoded 20 uA sinks

.subckt bias_gen VDD VSS en ib0 ib1 ib2 ib3

* enable
* With en low, pg goes to VDD and n1, vc to VSS, so the core and every sink
* are off and the start-up pull-down is cut off. Minimum switches, they carry
* no current once settled.
Xinv VDD VSS en enb bias_gen_inv
XMpu pg en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn n1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdc vc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS mirror
* 10 uA a branch, W 16 L 4 at gm/ID 7 (VSG 1.30 V at tt). Long L for a flat
* mirror and low mismatch. pg stays near 0.5 V at ss 1.71 V, M2's headroom.
XM3 n1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS pair, K = 4
* M1 is the unit of every sink, W 10 L 4 at gm/ID 10.7 and 10 uA (VGS 0.72 V
* at tt). The area keeps the sink mismatch near 2.5 % sigma, since M1 against
* M2 sets the core current through only 80 mV across Rs. M1c cascodes M1 at
* the sinks' own drain voltage, so the sinks copy it at equal VDS.
XM1 o1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1c n1 vc o1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2a pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2b pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2c pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2d pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, about 8.1 kohm
* Trimmed for 20 uA at the sinks at tt. The cell holds gm rather than
* current, and the current goes as 1/(mobility R^2). It rises with
* temperature and with a low resistor corner, from 13.7 uA (res high,
* -40 C) to 30.5 uA (res low, 105 C). The signoff corners pair high
* resistance with hot and low with cold, which keeps them within 19.5 to
* 20.8 uA.
XRs ns VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34

* cascode bias
* 5 uA into a weak diode puts vc near 1.05 V at tt, so the sinks' bottom
* drains sit at 0.21 to 0.34 V over the corners, just above VDSAT, and the
* sinks still regulate below the 0.6 V minimum.
XMcp vc pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcd vc vc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up
* The weak inverter senses n1. While n1 is low, s is high and Mst pulls pg
* down until the mirror conducts. Once n1 is up, s sits at a few mV and the
* inverter draws 60 to 75 nA through the L 8 PMOS.
XMsp s n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsn s n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst pg s sx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMse sx en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sinks, two M1 units each for 20 uA
* The cascode holds the current within 0.2 % from 0.6 V to 1.5 V. W 5 L 0.5
* at gm/ID 14 keeps its VGS near 0.79 V, so the output works down to 0.5 V.
XMb0a ob0 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb0b ob0 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc0 ib0 vc ob0 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb1a ob1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb1b ob1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc1 ib1 vc ob1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb2a ob2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb2b ob2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc2 ib2 vc ob2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb3a ob3 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb3b ob3 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc3 ib3 vc ob3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads, n1 and vc along the four sinks
Cwiren1 n1 VSS 10f
Cwirevc vc VSS 10f

.ends bias_gen

* enable inverter, minimum size, it only drives three switch gates
.subckt bias_gen_inv VDD VSS a y
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_gen_inv
