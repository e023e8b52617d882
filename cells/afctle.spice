* afctle: PMOS-input Cherry-Hooper CTLE with asynchronous offset feedback

.subckt afctle VDD VSS inp inn outp outn y yb afen pol vs0 vs1 fd0 fd1 fd2 fd3 fd4 rstb ib

* bias
Xbias ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 20 uA at 1.1 uA/um, gm/ID 10 at tt (L 1), so the tails saturate at 0.2 V
Xnbp nbias ib VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ copies 20 uA into the NMOS bias
Xnbn nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA/um, gm/ID 9.5 at tt (L 1)

* input stage with split tails
Xt1a sa ib VDD VDD sky130_fd_pr__pfet_01v8 w=135 l=1 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32  $ 150 uA at the diode density, L 1 for matching
Xt1b sb ib VDD VDD sky130_fd_pr__pfet_01v8 w=135 l=1 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32  $ matched to Xt1a
Xm1a xa inp sa VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74  $ gm/ID 9 at tt: 150 uA at 5 uA/um, L 0.25 keeps the input capacitance low
Xm1b xb inn sb VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74  $ matched to Xm1a
Xrs sa sb VSS sky130_fd_pr__res_high_po w=1 l=20  $ 6.9 k for 0 dB at DC, zero and pole 15 dB apart
Xcs sa sb sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 75 fF, zero near 300 MHz
Xr1a xa VSS VSS sky130_fd_pr__res_high_po w=2 l=8  $ 1.5 k puts the stage-2 gates near 0.3 V, wide for matching
Xr1b xb VSS VSS sky130_fd_pr__res_high_po w=2 l=8  $ matched to Xr1a
Cxa xa VSS 3f  $ estimated wire load
Cxb xb VSS 3f  $ estimated wire load

* second stage with shunt feedback
Xt2 s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=540 l=1 nf=12 ad=78.3 as=91.35 pd=543.48 ps=634.06  $ 600 uA at the diode density, 560 uA at its own VSD
Xm2a outp xa s2 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32  $ gm/ID 7 at tt: 300 uA, L 0.35 for a threshold that keeps it saturated
Xm2b outn xb s2 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32  $ matched to Xm2a
Xrfa outp xa VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10.1 k sets the transimpedance
Xrfb outn xb VSS sky130_fd_pr__res_high_po w=1 l=30  $ matched to Xrfa

* output common mode
Xsa outp ncm VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 200 uA, gm/ID 9 at tt (L 0.5)
Xsb outn ncm VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matched to Xsa
Xrla outp cm VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ 10 k, a light differential load
Xrlb outn cm VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ matched to Xrla
Xrr1 VDD vref VSS sky130_fd_pr__res_high_po w=0.35 l=86  $ 81 k over 100 k, 0.554 VDD at 10 uA
Xrr2 vref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=107  $ lower leg
Xct ct nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 40 uA, enough for 400 uA of sink
Xca cmd cm ct VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ error pair, gm/ID 12 at tt
Xcb VDD vref ct VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xca
Xcp cmd cmd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror, L 1
Xcm ncm cmd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror, L 1
Xcn ncm ncm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:10 to the sinks

* offset size
Xub os nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2.75 l=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08  $ 13.75 uA always on
Xu0 ov0 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ 11 uA with vs0
Xu1 ov1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4.95 l=1 ad=1.4355 as=1.4355 pd=10.48 ps=10.48  $ 24.75 uA with vs1
Xs0 os vs0 ov0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, static
Xs1 os vs1 ov1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, static
Xu3 ov3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ 27.5 uA more at vs = 3 only
Xs3 os vsboth ov3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, static
Xvsn vsnand vs0 vs1 VDD VSS afctle_nand2
Xvsa vsboth vsnand VDD VSS afctle_inv

* offset sign and enable, static
Xpi polb pol VDD VSS afctle_inv
Xai afenb afen VDD VSS afctle_inv
Xsd seldb afen pol VDD VSS afctle_nand2
Xsh selhb afen polb VDD VSS afctle_nand2
Xsdi seld seldb VDD VSS afctle_inv
Xshi selh selhb VDD VSS afctle_inv
Xpd osd seld os VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feeds the DFE pair, afen and pol high
Xph osh selh os VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feeds the hold pair, afen high and pol low
Xpz VDD afenb os VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dumps the offset current while afen is low

* offset pairs
* Each pair sinks the offset current from one output. pol and afen pick a pair,
* or dump the current, through static switches in the tail, so the loop has no
* mux in it.
Xdp outp q osd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ DFE, favours 0 while y is high, a switch only
Xdn outn qb osd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ DFE, favours 1 while y is low
Xhp outp qb osh VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold, favours 0 while y is low
Xhn outn q osh VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold, favours 1 while y is high

* comparator
Xkt kt nbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 150 uA
Xka kd outp kt VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gm/ID 14 at tt (L 0.18), lvt for the loop delay at ss
Xkb c outn kt VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matched to Xka
Xkp kd kd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror, L 0.25 for matching
Xkq c kd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to Xkp
Cc c VSS 1f  $ estimated wire load

* SR latch with asynchronous clear
Xcb cb c VDD VSS afctle_invf
Xrsi rstbar rstb VDD VSS afctle_inv
Xq q cb rstbar qb VDD VSS afctle_oai21
Xqb qb c q rstb VDD VSS afctle_nand3

* outputs
* qb switches about one gate after the comparator on both edges, where q is
* one gate late on falling ones, so y comes from qb and yb from y.
Xy y qb VDD VSS afctle_inv2
Xyb yb y VDD VSS afctle_inv2

* feedback delay
* The fd capacitors hang on the latch outputs, so the latch is the delay stage.
Xcq q fd0 fd1 fd2 fd3 fd4 VSS afctle_caps
Xcqb qb fd0 fd1 fd2 fd3 fd4 VSS afctle_caps
Cq q VSS 3f  $ estimated wire load
Cqb qb VSS 3f  $ estimated wire load
.ends afctle

.subckt afctle_inv y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit drive
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balanced edges
.ends afctle_inv

.subckt afctle_inv2 y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light on the latch, drives 10 fF
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balanced edges
.ends afctle_inv2

.subckt afctle_invf y a VDD VSS
Xn y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, loop delay at ss
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balanced edges
.ends afctle_invf

.subckt afctle_oai21 y a1 a2 b VDD VSS
* y = not((a1 or a2) and b)
Xna1 y a1 m VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ set input
Xna2 y a2 m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clear, static
Xnb m b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled input
Xpa2 k a2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ static, wide to keep the stack fast
Xpa1 y a1 k VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sets the rising step per capacitor unit
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled input
.ends afctle_oai21

.subckt afctle_nand3 y a b c VDD VSS
Xna y a m1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ clear input, top of the stack
Xnb m1 b m2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ cross-coupled input
Xnc m2 c VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ rstb, static
Xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the rising step per capacitor unit
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled input
Xpc y c VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ rstb, static
.ends afctle_nand3

.subckt afctle_nand2 y a b VDD VSS
Xna y a m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair
Xnb m b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair
Xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
Xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
.ends afctle_nand2

.subckt afctle_caps n fd0 fd1 fd2 fd3 fd4 VSS
Xc0 t0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ 9.7 fF unit
Xs0 t0 fd0 n VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ below the latch drive, passes mid-rail where the offset pair steers
Xc1 t1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=4.55  $ 2 units
Xs1 t1 fd1 n VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ scaled with its capacitor
Xc2 t2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=9.25  $ 4 units
Xs2 t2 fd2 n VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ scaled with its capacitor
Xc3 t3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=18.65  $ 8 units
Xs3 t3 fd3 n VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ scaled with its capacitor
Xc4 t4 VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=37.45  $ 16 units
Xs4 t4 fd4 n VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ scaled with its capacitor
.ends afctle_caps
