* sa_latch: StrongARM sampler with NOR SR output latch

.subckt sa_latch VDD VSS inp inn clk q qb

* clocked tail
Xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sets the integration current, clk-to-q at ss

* input pair
Xinp x1 inp tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Pelgrom, 2.8 um2 gives about 3.3 mV sigma for the pair
Xinn x2 inn tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to Xinp

* regenerative pairs
Xcn1 o1 o2 x1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ regeneration speed
Xcn2 o2 o1 x2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matched to Xcn1
Xcp1 o1 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ restores the losing side
Xcp2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matched to Xcp1

* precharge
Xpo1 o1 clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ resets o1 within the low half period at ss
Xpo2 o2 clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matched to Xpo1
Xpx1 x1 clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears x1 memory between decisions
Xpx2 x2 clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to Xpx1

* fixed load on o1 and o2
Xsense1 r1 o1 VDD VSS sa_latch_sense
Xsense2 r2 o2 VDD VSS sa_latch_sense

* output latch
Xset sb r1 s VDD VSS sa_latch_nor
Xreset s r2 sb VDD VSS sa_latch_nor

* output buffers
Xbufq q sb VDD VSS sa_latch_inv
Xbufqb qb s VDD VSS sa_latch_inv
.ends sa_latch

.subckt sa_latch_sense y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal widths put the trip point below the common-mode dip
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the NOR input
.ends sa_latch_sense

.subckt sa_latch_nor y a b VDD VSS
Xna y a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the latch
Xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback
Xpb y b mid VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ feedback side next to the output
Xpa mid a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack
.ends sa_latch_nor

.subckt sa_latch_inv y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one deser4 input
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balanced edges
.ends sa_latch_inv
