Model characterisation: AF-CTLE offset sign and size on y edges, DFE and hold
.include "setup.spice"

* Two AF-CTLEs with afen high and fd 0: Xdfe in DQ mode (pol high) against Vref, and Xhold
* in strobe mode (pol low) on a differential pair. For vs codes 0 to 2 the input difference
* ramps from -250 mV to +250 mV in 100 ns, holds, and ramps back in 100 ns, and vs moves on
* while the input holds at -250 mV. The strobe code 3 holds near 290 mV, so its ramps run
* from -450 mV to +450 mV in 180 ns, at the same 5 mV/ns, which keeps the error from the
* loop's own delay near 1 mV.
*
* DQ stays within +-250 mV of Vref through the code 3 ramps, so its VOS is measured at codes
* 0 to 2 only (DQ never runs at code 3). The full ramp took the DQ pad to -0.26 V at ss, into
* its ESD diode, where a run stopped with a time step too small.
.param slope_window=210n

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

Xbias vdd 0 vdd ibdfe ibhold ib2 ib3 bias_gen
Cib2 ib2 0 20f
Cib3 ib3 0 20f

* input difference against time, the same for both receivers
Vdiff diff 0 pwl(0 -0.25 2n -0.25 102n 0.25 107n 0.25 207n -0.25 212n -0.25 312n 0.25 317n 0.25 417n -0.25
+ 422n -0.25 522n 0.25 527n 0.25 627n -0.25 632n -0.25 637n -0.45 817n 0.45 822n 0.45 1002n -0.45
+ 1010n -0.45)

* DQ: pad at Vref plus the difference, behind 40 ohm, with the pad and a 48 ohm termination
Bdq dqs 0 v = ({vddq/6} + max(-0.25, min(0.25, v(diff))))*88/48
Rdq dqs dq 40
Xpaddq vddq 0 dq pad_esd
Rodtdq dq 0 48
Vvref vrefs 0 {vddq/6}
Rvref vrefs vref 18k
Cvref vref 0 2p

* strobe pair at a common mode of VDDQ/6, each leg the same way
Bt ts 0 v = ({vddq/6} + v(diff)/2)*88/48
Bc cs 0 v = ({vddq/6} - v(diff)/2)*88/48
Rt ts dqst 40
Rc cs dqsc 40
Xpadt vddq 0 dqst pad_esd
Xpadc vddq 0 dqsc pad_esd
Rodtt dqst 0 48
Rodtc dqsc 0 48

* vs code 0, 1, 2, 3 from 0, 208, 418 and 628 ns, behind 1 kohm
Vvs0 vs0s 0 pwl(0 0 208n 0 208.05n {vdd} 418n {vdd} 418.05n 0 628n 0 628.05n {vdd})
Vvs1 vs1s 0 pwl(0 0 418n 0 418.05n {vdd})
Rvs0 vs0s vs0 1k
Rvs1 vs1s vs1 1k
Vrst rsts 0 pwl(0 0 0.975n 0 1.025n {vdd})
Rrst rsts rstb 200

Xdfe vdd 0 dq vref dop don dy dyb vdd vdd vs0 vs1 0 0 0 0 0 vdd ibdfe afctle
Xhold vdd 0 dqst dqsc hop hon hy hyb vdd 0 vs0 vs1 0 0 0 0 0 rstb ibhold afctle

* loads: the DQ samplers with their clocks stopped, the delay line input on the strobe
Xsr vdd 0 dop don 0 qr qbr sa_latch
Xsf vdd 0 dop don 0 qf qbf sa_latch
Cqr qr 0 5f
Cqf qf 0 5f
Cdop dop 0 10f
Cdon don 0 10f
Cdy dy 0 10f
Cdyb dyb 0 10f
Chop hop 0 10f
Chon hon 0 10f
Chy hy 0 15f
Chyb hyb 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(dq) v(vref) v(dqst) v(dqsc) v(dy) v(hy)
tran 0.1n 1010n 0 0.2n
let ddfe = v(dq) - v(vref)
let dhold = v(dqst) - v(dqsc)
wrdata vos.txt ddfe v(dy) dhold v(hy)
.endc
.end
