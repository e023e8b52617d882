* deser4: 1:4 deserialiser with its own /4 word clock

.subckt deser4 VDD VSS d clk rstb q0 q1 q2 q3 wclk p0 p1 p2 phase

* clock phases
Xckb ckb clk VDD VSS deser4_inv2
Xck ck ckb VDD VSS deser4_inv2
Cck ck VSS 5f  $ estimated wire load
Cckb ckb VSS 5f  $ estimated wire load

* reset polarity
Xrst rst rstb VDD VSS deser4_inv1

* Johnson counter, both stages reset to 0 so that the first edge gives count 0
Xcnta bb ck ckb a ab rstb rst VDD VSS deser4_dffr
Xcntb a ck ckb b bb rstb rst VDD VSS deser4_dffr

* load enable in the cycle before every fourth edge
Xen en a bb VDD VSS deser4_nor2
Xenb enb en VDD VSS deser4_inv1

* shift stages
Xs0 d ck ckb s0 s0b VDD VSS deser4_dff
Xs1 s0 ck ckb s1 s1b VDD VSS deser4_dff
Xs2 s1 ck ckb s2 s2b VDD VSS deser4_dff

* word register, loaded with the newest bit straight from d
Xm0 s2 o0 en enb l0 VDD VSS deser4_mux
Xm1 s1 o1 en enb l1 VDD VSS deser4_mux
Xm2 s0 o2 en enb l2 VDD VSS deser4_mux
Xm3 d o3 en enb l3 VDD VSS deser4_mux
Xo0 l0 ck ckb o0 o0b VDD VSS deser4_dff
Xo1 l1 ck ckb o1 o1b VDD VSS deser4_dff
Xo2 l2 ck ckb o2 o2b VDD VSS deser4_dff
Xo3 l3 ck ckb o3 o3b VDD VSS deser4_dff

* outputs
Xq0 q0 o0b VDD VSS deser4_inv1
Xq1 q1 o1b VDD VSS deser4_inv1
Xq2 q2 o2b VDD VSS deser4_inv1
Xq3 q3 o3b VDD VSS deser4_inv1
Xwclkb wclkb b VDD VSS deser4_inv1
Xwclk wclk wclkb VDD VSS deser4_inv2

* shift stages and counter phase for the collect after the strobe stops
* Each buffer takes the stage's driven output, never its storage node, so a long route on
* these pins cannot disturb the stored bit or slow the next stage.
Xp0 p0 s0 VDD VSS deser4_buf
Xp1 p1 s1 VDD VSS deser4_buf
Xp2 p2 s2 VDD VSS deser4_buf
Xphase phase a VDD VSS deser4_buf
.ends deser4

* non-inverting output buffer, small first stage to keep the load on the stage low
.subckt deser4_buf y a VDD VSS
Xn yb a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, about 1.5 fF on the stage output
Xp yb a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ balanced edges
Xo y yb VDD VSS deser4_inv1
.ends deser4_buf

* positive-edge master-slave flip-flop, qb is the slave storage node
.subckt deser4_dff d ck ckb q qb VDD VSS
Xtm d ck ckb m VDD VSS deser4_tg
Xim mb m VDD VSS deser4_inv1
Xfm mf mb VDD VSS deser4_invw
Xtfm mf ckb ck m VDD VSS deser4_tgw
Xts mb ckb ck qb VDD VSS deser4_tg
Xis q qb VDD VSS deser4_inv1
Xfs sf q VDD VSS deser4_invw
Xtfs sf ck ckb qb VDD VSS deser4_tgw
.ends deser4_dff

* as deser4_dff with an asynchronous reset to q = 0 in both stages
.subckt deser4_dffr d ck ckb q qb rstb rst VDD VSS
Xtm d ck ckb m VDD VSS deser4_tg
Xim mb m rstb VDD VSS deser4_nand2
Xfm mf mb VDD VSS deser4_invw
Xtfm mf ckb ck m VDD VSS deser4_tgw
Xts mb ckb ck qb VDD VSS deser4_tg2
Xis q qb rst VDD VSS deser4_nor2
Xfs sf q VDD VSS deser4_invw
Xtfs sf ck ckb qb VDD VSS deser4_tgw
.ends deser4_dffr

* transmission gate, conducts while on is high
.subckt deser4_tg a onb on b VDD VSS
Xn a on b VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, the clock load sets most of the supply current
Xp a onb b VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as Xn
.ends deser4_tg

* transmission gate for the loaded counter stages
.subckt deser4_tg2 a onb on b VDD VSS
Xn a on b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the next stage, the enable gate and its own output gate
Xp a onb b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xn
.ends deser4_tg2

* feedback transmission gate
.subckt deser4_tgw a onb on b VDD VSS
Xn a on b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeper path only
Xp a onb b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends deser4_tgw

* 2:1 mux, y = a while sel is high, else b
.subckt deser4_mux a b sel selb y VDD VSS
Xta a selb sel y VDD VSS deser4_tg
Xtb b sel selb y VDD VSS deser4_tg
.ends deser4_mux

.subckt deser4_inv1 y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit gate
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balanced edges
.ends deser4_inv1

.subckt deser4_invw y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, minimum
.ends deser4_invw

.subckt deser4_inv2 y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives about 30 fF of clock gates
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ balanced edges
.ends deser4_inv2

.subckt deser4_nand2 y a b VDD VSS
Xna y a mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
Xnb mid b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xna
Xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit pull-up
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit pull-up
.ends deser4_nand2

.subckt deser4_nor2 y a b VDD VSS
Xna y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit pull-down
Xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit pull-down
Xpa y a mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, twice the unit width
Xpb mid b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xpa
.ends deser4_nor2
