* sa_latch: StrongARM sampler with a push-pull output latch

.subckt sa_latch VDD VSS inp inn clk q qb

* clocked tail
Xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ integration current for clk-to-q under 400 ps at ss

* input pair, two fingers each
Xinp x1 inp tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ Pelgrom, 4.8 um2 gives 2.6 mV pair sigma with the kit's short-channel factor
Xinn x2 inn tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ matched to Xinp

* regenerative pairs
Xcn1 o1 o2 x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.17 of its mismatch reaches the input, L 0.25 keeps that near 1.1 mV
Xcn2 o2 o1 x2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xcn1
Xcp1 o1 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ restores the losing side
Xcp2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matched to Xcp1

* precharge
Xpo1 o1 clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ resets o1 within the low half period at ss
Xpo2 o2 clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matched to Xpo1
Xpx1 x1 clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears x1 between decisions
Xpx2 x2 clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to Xpx1

* sense inverters
Xsense1 r1 o1 VDD VSS sa_latch_inv1
Xsense2 r2 o2 VDD VSS sa_latch_inv1

* output latch
* Each output is pulled up straight from its own o node and pulled down from the
* other side's sense inverter, so both edges take one stage after the core. The
* pull-up stays small because its gate load on o depends on the held state and
* shows up as hysteresis.
Xpq q o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hysteresis under 1 mV
Xnq q r2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overrides the keeper, drives one deser4 input
Xpqb qb o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to Xpq
Xnqb qb r1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xnq
Xkeep1 q qb VDD VSS sa_latch_keeper
Xkeep2 qb q VDD VSS sa_latch_keeper
.ends sa_latch

.subckt sa_latch_inv1 y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal widths put the trip point below the common-mode dip of o
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xn
.ends sa_latch_inv1

.subckt sa_latch_keeper y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds q through precharge
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends sa_latch_keeper
