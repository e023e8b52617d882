Model characterisation: lvstl_drv edges into the channel and the DRAM's termination
.include "setup.spice"

* The driver at the pd and pu codes under test drives DQ through the channel into the
* DRAM's pull-down legs (its ODT while we write) and 400 fF. din comes from a 50 ps source
* behind 100 ohm and a bench inverter, rising at 1 ns and falling at 4 ns.

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vvddqd vddqd 0 {vddq}

Vsrc src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd})
Rsrc src srcb 100
Xn din srcb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp din srcb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vpd0 pd0 0 {vdd*(pd_code - 2*floor(pd_code/2))}
Vpd1 pd1 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Vpd2 pd2 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Vpd3 pd3 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Vpd4 pd4 0 {vdd*(floor(pd_code/16) - 2*floor(pd_code/32))}
Vpd5 pd5 0 {vdd*floor(pd_code/32)}
Vpu0 pu0 0 {vdd*(pu_code - 2*floor(pu_code/2))}
Vpu1 pu1 0 {vdd*(floor(pu_code/2) - 2*floor(pu_code/4))}
Vpu2 pu2 0 {vdd*(floor(pu_code/4) - 2*floor(pu_code/8))}
Vpu3 pu3 0 {vdd*(floor(pu_code/8) - 2*floor(pu_code/16))}
Vpu4 pu4 0 {vdd*(floor(pu_code/16) - 2*floor(pu_code/32))}
Vpu5 pu5 0 {vdd*floor(pu_code/32)}
Xdrv vdd vddq 0 din vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dq lvstl_drv
Xpad vddq 0 dq pad_esd
* the read receiver on the same pad, an estimated 20 fF of gate and wire
Crx dq 0 20f

Vlow low 0 0
Xdram vddqd 0 low vdd low vdd low vdd fdq fdqst fdqsc lane_dram pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}
Rag1 agln 0 48
Rag2 aglf 0 48
Rag3 agrn 0 48
Rag4 agrf 0 48
Rdqst dqs_t 0 48
Rdqsc dqs_c 0 48
Xchannel dq fdq agln aglf agrn agrf dqs_t fdqst dqs_c fdqsc 0 channel

.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(din) v(dq) v(fdq)
tran 5p 7n 0 20p
wrdata lvstl_edges.txt v(din) v(dq) v(fdq)
.endc
.end
