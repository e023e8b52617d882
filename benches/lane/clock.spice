* Bench clock of the lane: the 800 MHz ck and ckb that the logic's clock tree would give,
* with the logic's clock gate, which stops the write serialisers once a write has left them
* (ck held low, ckb high, so the two stay complementary).
*
* Each comes from a sine (a source without breakpoints) squared by kit gates, so the edges
* are real, about 40 ps, and the deck avoids the breakpoints that a pulse source puts at
* every corner, which took 14 % of the lane's time points (80 ns development runs at tt, 2026-12-20). The gate
* enable en must change while ck is low.

.subckt lane_clock VDD VSS ck_sine ckb_sine en ck ckb
xenb enb en VDD VSS lane_clock_inv wn=1 wp=2
* ck = sine and en
xck1 ck1 ck_sine VDD VSS lane_clock_inv wn=1 wp=2
xck2 ck ck1 enb VDD VSS lane_clock_nor2 wn=4 wp=16
* ckb = sine_b or not en
xckb1 ckb1 ckb_sine VDD VSS lane_clock_inv wn=1 wp=2
xckb2 ckb ckb1 en VDD VSS lane_clock_nand2 wn=8 wp=8
.ends lane_clock

* first stages small: they see the slow sine. Second stages sized for the two txser clock
* inputs, the series devices twice as wide so that ck and ckb have equal edges.
.subckt lane_clock_inv y a VDD VSS wn=1 wp=2
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lane_clock_inv

.subckt lane_clock_nor2 y a b VDD VSS wn=4 wp=16
xna y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa m a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b m VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lane_clock_nor2

.subckt lane_clock_nand2 y a b VDD VSS wn=8 wp=8
xna y a m VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lane_clock_nand2
