Model characterisation: channel steps into the read terminations, DQ, aggressors and strobe
.include "setup.spice"

* The DRAM side switches its output stages as the lane's DRAM does: DQ and DQS_t rise at
* 1 ns and fall at 9 ns, DQS_c the other way, and DQS_c is let go (both gates low) at 17 ns.
* The left aggressor's far end steps up at 17 ns and the right one's at 23 ns, while DQ
* stays low. Each response has 6 ns or more before the next step on the same pad.

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vvddqd vddqd 0 {vddq}

* DRAM-side gates, 50 ps edges behind 50 ohm
Vpudq pudqs 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0)
Vpddq pddqs 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 9n 0 9.05n {vdd})
Vpudqst pudqsts 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0)
Vpddqst pddqsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 9n 0 9.05n {vdd})
Vpudqsc pudqscs 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 9n 0 9.05n {vdd} 17n {vdd} 17.05n 0)
Vpddqsc pddqscs 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0)
Rpudq pudqs pudq 50
Rpddq pddqs pddq 50
Rpudqst pudqsts pudqst 50
Rpddqst pddqsts pddqst 50
Rpudqsc pudqscs pudqsc 50
Rpddqsc pddqscs pddqsc 50
Xdram vddqd 0 pudq pddq pudqst pddqst pudqsc pddqsc fdq fdqst fdqsc lane_dram pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}

* aggressors as the lane drives them: 48 ohm at both ends, 2/3 VDDQ steps at the far end
Vaglf aglfs 0 pwl(0 0 17n 0 17.05n {2*vddq/3})
Vagrf agrfs 0 pwl(0 0 23n 0 23.05n {2*vddq/3})
Raglf aglfs aglf 48
Ragrf agrfs agrf 48
Ragln agln 0 48
Ragrn agrn 0 48

Xchannel dq fdq agln aglf agrn agrf dqs_t fdqst dqs_c fdqsc 0 channel

* our end: pads and ODT at the pd code under test, pull-ups off
Vodt odt 0 {vdd}
Vpd0 pd0 0 {vdd*(pd_code - 2*floor(pd_code/2))}
Vpd1 pd1 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Vpd2 pd2 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Vpd3 pd3 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Vpd4 pd4 0 {vdd*(floor(pd_code/16) - 2*floor(pd_code/32))}
Vpd5 pd5 0 {vdd*floor(pd_code/32)}
Xodtdq vdd vddq 0 0 0 odt pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dq lvstl_drv
Xodtdqst vdd vddq 0 0 0 odt pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dqs_t lvstl_drv
Xodtdqsc vdd vddq 0 0 0 odt pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dqs_c lvstl_drv
Xpaddq vddq 0 dq pad_esd
Xpaddqst vddq 0 dqs_t pad_esd
Xpaddqsc vddq 0 dqs_c pad_esd

* receivers as loads: DQ against Vref and the DQS pair
* Vref sits at VDDQ/6 behind the 18 kohm of vref_dac, with the slice's 2 pF of decoupling.
Vvref vrefs 0 {vddq/6}
Rvref vrefs vref 18k
Xbias vdd 0 vdd ibdq ibdqs ibspare0 ibspare1 bias_gen
Cibdq ibdq 0 20f
Cibdqs ibdqs 0 20f
Cibspare0 ibspare0 0 20f
Cibspare1 ibspare1 0 20f
Cvref vref 0 2p
Xrxdq vdd 0 dq vref outp outn dqy dqyb vdd vdd vdd 0 0 0 0 0 0 vdd ibdq afctle
Xrxdqs vdd 0 dqs_t dqs_c soutp soutn sy syb vdd 0 vdd vdd 0 0 0 0 0 vdd ibdqs afctle
Coutp outp 0 20f
Coutn outn 0 20f
Cdqy dqy 0 10f
Cdqyb dqyb 0 10f
Csoutp soutp 0 10f
Csoutn soutn 0 10f
Csy sy 0 15f
Csyb syb 0 5f

.options klu
.tran 5p 29n 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(dq) v(dqs_t) v(dqs_c)
run
wrdata channel_steps.txt v(dq) v(dqs_t) v(dqs_c)
.endc
.end
