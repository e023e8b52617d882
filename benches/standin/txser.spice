* Behavioural stand-in for txser, with the cell's timing: counted from R0, the first ck
* rising edge after the release, wclk first rises at R0 + 4.5 tCK and takes word 0, whose bit 0
* leaves at R0 + 7.5 tCK, and bits change on every ck edge
.subckt txser VDD VSS d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb wclk q qb
ain [d0 d1 d2 d3 d4 d5 d6 d7 ck rstb VDD VSS] [a0 a1 a2 a3 a4 a5 a6 a7 dck drstb dhigh dlow] standin_adc
arelease drstb drun txser_release
.model txser_release d_buffer(rise_delay=5.6n fall_delay=10p)
ainv drun dreset standin_inv
ackb dck dckb standin_inv

* dividers on ck falling
atwo dhigh dckb dlow dreset div2 div2b standin_tff
afour dhigh div2 dlow dreset wclkd wclkdb standin_tff

* words taken on wclk rising, moved to the sending register at slot 6
ataken0 a0 wclkd dlow dreset t0 t0b standin_dff
ataken1 a1 wclkd dlow dreset t1 t1b standin_dff
ataken2 a2 wclkd dlow dreset t2 t2b standin_dff
ataken3 a3 wclkd dlow dreset t3 t3b standin_dff
ataken4 a4 wclkd dlow dreset t4 t4b standin_dff
ataken5 a5 wclkd dlow dreset t5 t5b standin_dff
ataken6 a6 wclkd dlow dreset t6 t6b standin_dff
ataken7 a7 wclkd dlow dreset t7 t7b standin_dff
amove [dckb div2b wclkdb] move standin_and
asend0 t0 move dlow dreset s0 s0b standin_dff
asend1 t1 move dlow dreset s1 s1b standin_dff
asend2 t2 move dlow dreset s2 s2b standin_dff
asend3 t3 move dlow dreset s3 s3b standin_dff
asend4 t4 move dlow dreset s4 s4b standin_dff
asend5 t5 move dlow dreset s5 s5b standin_dff
asend6 t6 move dlow dreset s6 s6b standin_dff
asend7 t7 move dlow dreset s7 s7b standin_dff

* slot = 4 (1 - wclk) + 2 (1 - div2) + ck, and slot s sends bit (s + 2) mod 8
apick0 [s2 dckb div2 wclkd] p0 standin_and
apick1 [s3 dck div2 wclkd] p1 standin_and
apick2 [s4 dckb div2b wclkd] p2 standin_and
apick3 [s5 dck div2b wclkd] p3 standin_and
apick4 [s6 dckb div2 wclkdb] p4 standin_and
apick5 [s7 dck div2 wclkdb] p5 standin_and
apick6 [s0 dckb div2b wclkdb] p6 standin_and
apick7 [s1 dck div2b wclkdb] p7 standin_and
amux [p0 p1 p2 p3 p4 p5 p6 p7] dq standin_or
aqb dq dqb standin_inv
aout [dq dqb wclkd] [q qb wclk] standin_dac
.ends txser
