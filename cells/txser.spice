* txser: 8:1 latch-mux serialiser with a half-rate final stage on ck

.subckt txser VDD VSS d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb wclk q qb

* clock input buffers
Xcki VDD VSS ck ckn txser_inv wn=1.5 wp=3.5  $ 1.5 units into about 20 fF, 6 fF on the ck pin
Xckbi VDD VSS ckb ckbn txser_inv wn=1.5 wp=3.5  $ matched to Xcki

* Cross-coupled pair keeps ckn and ckbn complementary, so the launch edges
* of q do not follow a skew or duty error of the incoming pair.
Xckx VDD VSS ckn ckbn txser_inv wn=0.6 wp=1.5  $ 0.4 of Xcki, corrects without stalling the edge
Xckbx VDD VSS ckbn ckn txser_inv wn=0.6 wp=1.5  $ matched to Xckx

* output mux selects
Xcks VDD VSS ckn cks txser_inv wn=2 wp=5  $ four mux clock gates and route, 21 fF, FO2 in the inverter table
Xckbs VDD VSS ckbn ckbs txser_inv wn=2 wp=5  $ matched to Xcks
Ccks cks VSS 3f  $ estimated wire load
Cckbs ckbs VSS 3f  $ estimated wire load

* latch and divider clocks
Xckl VDD VSS ckn ckl txser_inv wn=1 wp=2.5  $ nine latches and route, 17 fF, 60 ps at tt from the inverter table
Xckbl VDD VSS ckbn ckbl txser_inv wn=1 wp=2.5  $ matched to Xckl
Cckl ckl VSS 5f  $ estimated wire load
Cckbl ckbl VSS 5f  $ estimated wire load

* reset synchroniser
* rstb clears both flops at once. The release is taken on the first ck rising
* edge after it and passed on at the next one, early in a ck high phase, so
* the /2 flop, which toggles on ck falling, never sees its clear and its
* clock edge together.
Xrsti VDD VSS rstb clra txser_inv wn=0.84 wp=2  $ four clear inputs, 10 fF
Xs1m VDD VSS VDD ckbl ckl clra s1m txser_latch  $ minimum size, ck rate
Xs1s VDD VSS s1m ckl ckbl clra s1 txser_latch  $ minimum size, ck rate
Xs2m VDD VSS s1 ckbl ckl clra s2m txser_latch  $ minimum size, ck rate
Xs2s VDD VSS s2m ckl ckbl clra run txser_latch wn=0.84 wp=2.5  $ drives Xclrd, 4 fF
Xclrd VDD VSS run clrd txser_inv wn=0.84 wp=1.68  $ four divider clears and one buffer, 12 fF
Xclrn VDD VSS clrd clrn txser_inv wn=0.84 wp=2  $ taper 3 into Xclr
Xclr VDD VSS clrn clr txser_inv wn=2 wp=5  $ 21 latch clears and route, 70 fF, sets how fast rstb forces q low
Cclr clr VSS 10f  $ estimated wire load

* divide by 2 on ck falling
Xh2m VDD VSS h2b ckl ckbl clrd h2m txser_latch  $ minimum size, ck rate
Xh2s VDD VSS h2m ckbl ckl clrd h2 txser_latch wi=0.84 wn=1 wp=3  $ clk-to-q sets the c2 delay, drives 10 fF
Xh2i VDD VSS h2 h2b txser_inv wn=0.84 wp=2  $ toggle feedback and Xc2, 8 fF
Xc2 VDD VSS h2b c2 txser_inv wn=2 wp=5  $ two stage-2 pairs and the /4 flop, 40 fF with route
Xc2b VDD VSS h2 c2b txser_inv wn=2 wp=5  $ matched to Xc2
Cc2 c2 VSS 6f  $ estimated wire load
Cc2b c2b VSS 6f  $ estimated wire load

* divide by 4 on c2 falling
Xh4m VDD VSS h4b c2 c2b clrd h4m txser_latch  $ minimum size, 400 MHz
Xh4s VDD VSS h4m c2b c2 clrd h4 txser_latch wi=0.84 wn=1 wp=3  $ drives three inverters, 15 fF
Xh4i VDD VSS h4 h4b txser_inv wn=0.84 wp=2  $ toggle feedback and Xc4, 8 fF
Xc4 VDD VSS h4b c4 txser_inv wn=2 wp=5  $ four stage-1 pairs, 70 fF with route
Xc4b VDD VSS h4 c4b txser_inv wn=2 wp=5  $ matched to Xc4
Cc4 c4 VSS 10f  $ estimated wire load
Cc4b c4b VSS 10f  $ estimated wire load

* word clock, inverted c4, so wclk rises when the input latches close
* d0 to d7 are taken on wclk rising and may change once wclk has fallen.
Xwclk VDD VSS h4 wclk txser_inv wn=1 wp=2.5  $ about 20 fF of logic clock input and route, 70 ps at tt

* stage 1, 200 MHz: even and odd bits, first and second half of the word
Xea VDD VSS d0 d4 c4 c4b clr ea txser_pair
Xeb VDD VSS d2 d6 c4 c4b clr eb txser_pair
Xoa VDD VSS d1 d5 c4 c4b clr oa txser_pair
Xob VDD VSS d3 d7 c4 c4b clr ob txser_pair

* stage 2, 400 MHz
Xe VDD VSS ea eb c2 c2b clr e txser_pair
Xo VDD VSS oa ob c2 c2b clr o txser_pair

* stage 3 latches: even bit leaves while ck is low, odd bit while ck is high
Xfe VDD VSS e ckl ckbl clr eq txser_latch wn=0.84 wp=2.5  $ drives a mux data gate and an inverter, 10 fF
Xfm VDD VSS o ckl ckbl clr om txser_latch  $ one latch input
Xfs VDD VSS om ckbl ckl clr oq txser_latch wn=0.84 wp=2.5  $ as Xfe
Xfei VDD VSS eq eqb txser_inv wn=0.84 wp=2  $ one mux data gate, 7 fF
Xfoi VDD VSS oq oqb txser_inv wn=0.84 wp=2  $ as Xfei

* stage 3 muxes, q and qb built alike so that they cross together
Xqe VDD VSS eqb ckbs cks mq txser_tinv wn=1.5 wp=4.5  $ FO3 into Xq1, pfet stack widened for equal edges
Xqo VDD VSS oqb cks ckbs mq txser_tinv wn=1.5 wp=4.5  $ as Xqe
Xbe VDD VSS eq ckbs cks mqb txser_tinv wn=1.5 wp=4.5  $ as Xqe
Xbo VDD VSS oq cks ckbs mqb txser_tinv wn=1.5 wp=4.5  $ as Xqe

* output drivers
Xq1 VDD VSS mq nq txser_inv wn=1 wp=3  $ taper 2.5 into Xq2
Xq2 VDD VSS nq q txser_inv wn=2.5 wp=7.5  $ up to 20 fF of pre-driver input, 8 fF a unit, about 45 ps at tt, p/n 3 for equal edges
Xqb1 VDD VSS mqb nqb txser_inv wn=1 wp=3  $ as Xq1
Xqb2 VDD VSS nqb qb txser_inv wn=2.5 wp=7.5  $ as Xq2

* Cross-coupled pairs on both driver stages. A single-ended path launches
* its rising edge later than its falling one, and tying q to qb averages the
* two, which sets both the duty cycle and the crossing point.
Xnx VDD VSS nq nqb txser_inv wn=0.6 wp=1.8  $ 0.6 of Xq1
Xnbx VDD VSS nqb nq txser_inv wn=0.6 wp=1.8  $ matched to Xnx
Xqx VDD VSS q qb txser_inv wn=1 wp=3  $ 0.4 of Xq2
Xqbx VDD VSS qb q txser_inv wn=1 wp=3  $ matched to Xqx
.ends txser

* inverter
.subckt txser_inv VDD VSS a y wn=0.42 wp=0.84
Xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ width from the instance
Xp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ width from the instance
.ends txser_inv

* clocked inverter, y = not a while en is high, clock devices next to y
.subckt txser_tinv VDD VSS a en enb y wn=0.42 wp=0.84
Xna nx a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ width from the instance
Xne y en nx VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ as Xna
Xpa px a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ width from the instance
Xpe y enb px VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ as Xpa
.ends txser_tinv

* two-input NOR
.subckt txser_nor2 VDD VSS a b y wn=0.42 wp=1.26
Xna y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ width from the instance
Xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ as Xna
Xpb px b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ series pair, three times the nfet
Xpa y a px VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ as Xpb
.ends txser_nor2

* static latch, transparent while en is high, q forced low by clr
.subckt txser_latch VDD VSS d en enb clr q wi=0.42 wn=0.42 wp=1.26
Xin VDD VSS d en enb x txser_tinv wn={wi} wp={2*wi}  $ strength from the instance, minimum unless x must be fast
Xkeep VDD VSS q enb en x txser_tinv wn=0.42 wp=0.42  $ keeper, off while transparent, so minimum size
Xout VDD VSS x clr q txser_nor2 wn={wn} wp={wp}  $ output strength from the instance
.ends txser_latch

* 2:1 pair: first leaves while c is low, second while c is high
.subckt txser_pair VDD VSS first second c cb clr y
Xf VDD VSS first c cb clr lf txser_latch  $ closes on c falling
Xm VDD VSS second c cb clr lm txser_latch  $ closes on c falling
Xs VDD VSS lm cb c clr ls txser_latch  $ holds second through c high
Xa VDD VSS lf cb c m txser_tinv  $ minimum size, one inverter load
Xb VDD VSS ls c cb m txser_tinv  $ minimum size, one inverter load
Xy VDD VSS m y txser_inv wn=0.6 wp=1.5  $ one latch input and 10 um of route
Cy y VSS 2f  $ estimated wire load
.ends txser_pair
