Model check: the DQ AF-CTLE on a PRBS read through the line, afen low and high
.include "setup.spice"

* The DRAM's DQ output stage sends the bits that setup.spice gives its gate sources (Vpudq
* and Vpddq, written by orgalow_model from the same bits that the model runs). The pad, ODT
* and receiver are those of channel_steps, with Vref at the trained code's level. Run 1 has
* afen low and run 2 afen high, at the fd and vs codes under check.

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vvddqd vddqd 0 {vddq}

Rpudq pudqs pudq 50
Rpddq pddqs pddq 50
Vhold hold 0 0
Xdram vddqd 0 pudq pddq hold vdd hold vdd fdq fdqst fdqsc lane_dram pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}
Rag1 agln 0 48
Rag2 aglf 0 48
Rag3 agrn 0 48
Rag4 agrf 0 48
Xchannel dq fdq agln aglf agrn agrf dqs_t fdqst dqs_c fdqsc 0 channel
Rdqst dqs_t 0 48
Rdqsc dqs_c 0 48

* our end: pad and ODT at the pd code of the run
Vodt odt 0 {vdd}
Vpd0 pd0 0 {vdd*(pd_code - 2*floor(pd_code/2))}
Vpd1 pd1 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Vpd2 pd2 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Vpd3 pd3 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Vpd4 pd4 0 {vdd*(floor(pd_code/16) - 2*floor(pd_code/32))}
Vpd5 pd5 0 {vdd*floor(pd_code/32)}
Xodt vdd vddq 0 0 0 odt pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dq lvstl_drv
Xpad vddq 0 dq pad_esd

* Vref behind the 18 kohm of vref_dac, with 2 pF of decoupling
Vvref vrefs 0 {vref_volts}
Rvref vrefs vref 18k
Cvref vref 0 2p

Xbias vdd 0 vdd ib ib1 ib2 ib3 bias_gen
Cib1 ib1 0 20f
Cib2 ib2 0 20f
Cib3 ib3 0 20f

* DQ mode at the codes under check
Vafen afen 0 0
Vvs0 vs0 0 {vdd*(dq_vs - 2*floor(dq_vs/2))}
Vvs1 vs1 0 {vdd*floor(dq_vs/2)}
Vfd0 fd0 0 {vdd*(fd_code - 2*floor(fd_code/2))}
Vfd1 fd1 0 {vdd*(floor(fd_code/2) - 2*floor(fd_code/4))}
Vfd2 fd2 0 {vdd*(floor(fd_code/4) - 2*floor(fd_code/8))}
Vfd3 fd3 0 {vdd*(floor(fd_code/8) - 2*floor(fd_code/16))}
Vfd4 fd4 0 {vdd*floor(fd_code/16)}
Xdut vdd 0 dq vref outp outn y yb afen vdd vs0 vs1 fd0 fd1 fd2 fd3 fd4 vdd ib afctle
Coutp outp 0 10f
Coutn outn 0 10f
Cy y 0 10f
Cyb yb 0 10f

* the two samplers, one tracking and one deciding, as ctle_ac loads the output
Xsr vdd 0 outp outn vdd qr qbr sa_latch
Xsf vdd 0 outp outn 0 qf qbf sa_latch
Cqr qr 0 5f
Cqbr qbr 0 5f
Cqf qf 0 5f
Cqbf qbf 0 5f

.csparam vsup={vdd}
.csparam stop_time={af_stop}
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(dq) v(outp) v(outn) v(y)
tran 5p $&stop_time 0 20p
let out = v(outp) - v(outn)
wrdata af_off.txt out v(dq) v(y)
destroy all
alter vafen dc = $&vsup
tran 5p $&stop_time 0 20p
let out = v(outp) - v(outn)
wrdata af_on.txt out v(dq) v(y)
.endc
.end
