* Behavioural stand-in for txser: a word taken on wclk's rising edge leaves one word later,
* bit 0 first, one bit on each ck edge
.subckt txser VDD VSS d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb wclk q qb
ain [d0 d1 d2 d3 d4 d5 d6 d7 ck rstb] [a0 a1 a2 a3 a4 a5 a6 a7 dck drstb] standin_adc
ainv drstb dreset standin_inv
ahigh [VDD VSS] [dhigh dlow] standin_adc

* dividers
atwo dhigh dck dlow dreset div2 div2b standin_tff
afour dhigh div2 dlow dreset wclkd wclkdb standin_tff

* words, taken and then held for sending
ataken0 a0 wclkd dlow dreset t0 t0b standin_dff
ataken1 a1 wclkd dlow dreset t1 t1b standin_dff
ataken2 a2 wclkd dlow dreset t2 t2b standin_dff
ataken3 a3 wclkd dlow dreset t3 t3b standin_dff
ataken4 a4 wclkd dlow dreset t4 t4b standin_dff
ataken5 a5 wclkd dlow dreset t5 t5b standin_dff
ataken6 a6 wclkd dlow dreset t6 t6b standin_dff
ataken7 a7 wclkd dlow dreset t7 t7b standin_dff
asend0 t0 wclkd dlow dreset s0 s0b standin_dff
asend1 t1 wclkd dlow dreset s1 s1b standin_dff
asend2 t2 wclkd dlow dreset s2 s2b standin_dff
asend3 t3 wclkd dlow dreset s3 s3b standin_dff
asend4 t4 wclkd dlow dreset s4 s4b standin_dff
asend5 t5 wclkd dlow dreset s5 s5b standin_dff
asend6 t6 wclkd dlow dreset s6 s6b standin_dff
asend7 t7 wclkd dlow dreset s7 s7b standin_dff

* slot = 4 (1 - wclk) + 2 (1 - div2) + (1 - ck)
ackb dck dckb standin_inv
apick0 [s0 dck div2 wclkd] p0 standin_and
apick1 [s1 dckb div2 wclkd] p1 standin_and
apick2 [s2 dck div2b wclkd] p2 standin_and
apick3 [s3 dckb div2b wclkd] p3 standin_and
apick4 [s4 dck div2 wclkdb] p4 standin_and
apick5 [s5 dckb div2 wclkdb] p5 standin_and
apick6 [s6 dck div2b wclkdb] p6 standin_and
apick7 [s7 dckb div2b wclkdb] p7 standin_and
amux [p0 p1 p2 p3 p4 p5 p6 p7] dq standin_or
aqb dq dqb standin_inv
aout [dq dqb wclkd] [q qb wclk] standin_dac
.ends txser
