* zq_cmp: PMOS-input preamp and StrongARM latch for the ZQ loop

.subckt zq_cmp VDD VSS inp inn clk q

* resistor-set bias, about 10 uA at tt
Xrb nb VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=23  $ 72 kohm, (VDD - VSG)/R sets the reference
Xmb nb nb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 0.5 uA/um, same density as the tail
Xmt tail nb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ 4x mirror, gm/ID 13 keeps VSD sat near 0.15 V

* input filter caps
* The latch kicks the preamp drains at every clk edge and the pair's Cgd carries it
* to both gates. Equal caps make the two gates look alike to that kick, whatever the
* source impedances (the ZQ pad is near 120 ohm, the Vref tap some kohm).
Xcfp inp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ about 0.8 pF, well above the pair's gate capacitance
Xcfn inn VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ matched to Xcfp

* input pair, bodies on the tail for headroom at 0.45 V input
Xpa pa inp tail tail sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ Pelgrom, 64 um2 gives 1.0 mV pair sigma
Xpb pb inn tail tail sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ matched to Xpa

* loads, diodes with half-size cross-coupled devices for a gain near 7
Xda pa pa VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output common mode near 1 V for the latch
Xdb pb pb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xda
Xxa pa pb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the diode, so the loop gain stays at 0.5
Xxb pb pa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to Xxa

* clock buffer
Xckb ckb clk VDD VSS zq_cmp_inv
Xck ck ckb VDD VSS zq_cmp_inv

* latch, pb is its positive input because pa falls when inp rises
Xlatch pb pa ck r1 r2 VDD VSS zq_cmp_latch

* output latch and buffer
Xset sb r1 s VDD VSS zq_cmp_nor
Xreset s r2 sb VDD VSS zq_cmp_nor
Xbuf q sb VDD VSS zq_cmp_inv
.ends zq_cmp

* StrongARM core, r1 rises when inp is above inn
.subckt zq_cmp_latch inp inn ck r1 r2 VDD VSS
Xtail tail ck VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ample for a 5 ns evaluation
Xinp x1 inp tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ about 3 mV latch sigma, divided by the preamp gain
Xinn x2 inn tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ matched to Xinp
Xcn1 o1 o2 x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as in the sa_latch core
Xcn2 o2 o1 x2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xcn1
Xcp1 o1 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ restores the losing side
Xcp2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matched to Xcp1
Xpo1 o1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge
Xpo2 o2 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge
Xpx1 x1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears x1 between decisions
Xpx2 x2 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to Xpx1
Xs1 r1 o1 VDD VSS zq_cmp_sense
Xs2 r2 o2 VDD VSS zq_cmp_sense
.ends zq_cmp_latch

.subckt zq_cmp_sense y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fixed load on the latch node
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, so the trip point sits below the common-mode dip
.ends zq_cmp_sense

.subckt zq_cmp_nor y a b VDD VSS
Xna y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the latch
Xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback
Xpb y b mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
Xpa mid a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xpb
.ends zq_cmp_nor

.subckt zq_cmp_inv y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit gate
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balanced edges
.ends zq_cmp_inv
