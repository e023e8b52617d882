Model characterisation: strobe from the DRAM to the sampler clocks through the DQS AF-CTLE
.include "setup.spice"

* A read's strobe: both legs idle at 0 V with the DRAM's drivers off, then from 2 ns the
* toggling preamble (DQS_t high in the even slots) and 8 data slots, after which the drivers
* let go. The delay line is at code 0.
.param slot=625p first=2n

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vvddqd vddqd 0 {vddq}

* DRAM-side gates, 50 ps edges behind 50 ohm
Vput puts 0 pulse(0 {vdd} {first} 50p 50p {slot-50p} {2*slot} 6)
Vpdt pdts 0 pwl(0 0 {first} 0 {first+50p} {vdd} {first+12*slot} {vdd} {first+12*slot+50p} 0)
Vpuc pucs 0 pulse(0 {vdd} {first+slot} 50p 50p {slot-50p} {2*slot} 6)
Vpdc pdcs 0 pwl(0 0 {first} 0 {first+50p} {vdd} {first+12*slot} {vdd} {first+12*slot+50p} 0)
Rput puts put 50
Rpdt pdts pdt_raw 50
Rpuc pucs puc 50
Rpdc pdcs pdc_raw 50
* a leg's pull-down is on only while its pull-up is off
Bpdt pdt 0 v = v(pdt_raw) > 0.5*{vdd} ? {vdd} - v(put) : 0
Bpdc pdc 0 v = v(pdc_raw) > 0.5*{vdd} ? {vdd} - v(puc) : 0
Vhold hold 0 0
Xdram vddqd 0 hold vdd put pdt puc pdc fdq fdqst fdqsc lane_dram pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}
Rag1 agln 0 48
Rag2 aglf 0 48
Rag3 agrn 0 48
Rag4 agrf 0 48
Xchannel dq fdq agln aglf agrn agrf dqs_t fdqst dqs_c fdqsc 0 channel
Rdq dq 0 48

* our end: pads and ODT at the pd code under test
Vodt odt 0 {vdd}
Vpd0 pd0 0 {vdd*(pd_code - 2*floor(pd_code/2))}
Vpd1 pd1 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Vpd2 pd2 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Vpd3 pd3 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Vpd4 pd4 0 {vdd*(floor(pd_code/16) - 2*floor(pd_code/32))}
Vpd5 pd5 0 {vdd*floor(pd_code/32)}
Xodtt vdd vddq 0 0 0 odt pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dqs_t lvstl_drv
Xodtc vdd vddq 0 0 0 odt pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dqs_c lvstl_drv
Xpadt vddq 0 dqs_t pad_esd
Xpadc vddq 0 dqs_c pad_esd

* DQS receiver in hold mode at fd 0, reset released at 1 ns
Xbias vdd 0 vdd ib ib1 ib2 ib3 bias_gen
Cib1 ib1 0 20f
Cib2 ib2 0 20f
Cib3 ib3 0 20f
Vvs0 vs0 0 {vdd*(dqs_vs - 2*floor(dqs_vs/2))}
Vvs1 vs1 0 {vdd*floor(dqs_vs/2)}
Vrst rsts 0 pwl(0 0 0.975n 0 1.025n {vdd})
Rrst rsts rstb 200
Xrx vdd 0 dqs_t dqs_c soutp soutn y yb vdd 0 vs0 vs1 0 0 0 0 0 rstb ib afctle
Csoutp soutp 0 10f
Csoutn soutn 0 10f
Cy y 0 15f
Cyb yb 0 5f

* delay line, code behind 1 kohm, set by the control block
Vdl0 dl0s 0 0
Vdl1 dl1s 0 0
Vdl2 dl2s 0 0
Vdl3 dl3s 0 0
Vdl4 dl4s 0 0
Vdl5 dl5s 0 0
Vdl6 dl6s 0 0
Rdl0 dl0s dl0 1k
Rdl1 dl1s dl1 1k
Rdl2 dl2s dl2 1k
Rdl3 dl3s dl3 1k
Rdl4 dl4s dl4 1k
Rdl5 dl5s dl5 1k
Rdl6 dl6s dl6 1k
Xdly vdd 0 y dl0 dl1 dl2 dl3 dl4 dl5 dl6 clk clkb dqs_dly
Cclk clk 0 15f
Cclkb clkb 0 15f

* loads: a sampler and the clock input of a deser4 on each output
Vdp dps 0 1.02
Vdn dns 0 0.98
Rdp dps dp 1k
Rdn dns dn 1k
Xsr vdd 0 dp dn clk qr qbr sa_latch
Xsf vdd 0 dp dn clkb qf qbf sa_latch
Cqr qr 0 5f
Cqf qf 0 5f
* Each deser4 meets the clock at its 2/4 um input inverter only, which is copied here with
* an estimated 35 fF of deser4 clock nets behind it, as in the dqsdelay bench.
Xdes1 ckr clk vdd 0 front_inv
Xdes2 ckf clkb vdd 0 front_inv
Cdes1 ckr 0 35f
Cdes2 ckf 0 35f

.subckt front_inv y a vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends front_inv

.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(dqs_t) v(dqs_c) v(y) v(clk) v(clkb)
tran 5p 12n 0 20p
let strobe = v(dqs_t) - v(dqs_c)
wrdata dqs_front.txt strobe v(y) v(clk) v(clkb)
.endc
.end
