Model characterisation: DQ feedback delay at every fd code, steps through the line
.include "setup.spice"

* The DRAM's DQ output stage steps up and down through the channel into our pad and ODT.
* With afen low (run 1) the output is the signal alone. With afen high (run 2) the fd code
* moves up by one every 12 ns, while the input idles low, and each window carries one rising
* step at 0.5 ns and one falling step at 6.5 ns. The offset step is the difference of the
* two runs, with run 1 shifted onto each window. On the drawn cell at ss the longest codes
* settle about 4.5 ns after the input, which an 8 ns window with its fall at 4.5 ns cut off.

.param afen_level=0 window=12n
.csparam vsup={vdd}

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vvddqd vddqd 0 {vddq}

* DRAM-side gates, 50 ps edges behind 50 ohm, one rise and one fall a window
Vpu pus 0 pulse(0 {vdd} 0.5n 50p 50p 5.95n {window})
Vpd pds 0 pulse({vdd} 0 0.5n 50p 50p 5.95n {window})
Rpu pus pu 50
Rpd pds pd 50
Vhold hold 0 0
Xdram vddqd 0 pu pd hold vdd hold vdd fdq fdqst fdqsc lane_dram pd_legs={dram_pd_legs} pu_legs={dram_pu_legs}
Rag1 agln 0 48
Rag2 aglf 0 48
Rag3 agrn 0 48
Rag4 agrf 0 48
Xchannel dq fdq agln aglf agrn agrf dqs_t fdqst dqs_c fdqsc 0 channel
Rdqst dqs_t 0 48
Rdqsc dqs_c 0 48

* our end: pad and ODT at the pd code under test
Vodt odt 0 {vdd}
Vpd0 pd0 0 {vdd*(pd_code - 2*floor(pd_code/2))}
Vpd1 pd1 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Vpd2 pd2 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Vpd3 pd3 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Vpd4 pd4 0 {vdd*(floor(pd_code/16) - 2*floor(pd_code/32))}
Vpd5 pd5 0 {vdd*floor(pd_code/32)}
Xodt vdd vddq 0 0 0 odt pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dq lvstl_drv
Xpad vddq 0 dq pad_esd

* Vref at VDDQ/6 behind the 18 kohm of vref_dac, with 2 pF of decoupling
Vvref vrefs 0 {vddq/6}
Rvref vrefs vref 18k
Cvref vref 0 2p

Xbias vdd 0 vdd ib ib1 ib2 ib3 bias_gen
Cib1 ib1 0 20f
Cib2 ib2 0 20f
Cib3 ib3 0 20f

* fd code k from k windows on, changed at 0.2 ns into the window, 50 ps edges behind 1 kohm
Bcode code 0 v = min(floor(max(time - 0.2n, 0)/{window}), 31)
Bfd0 fd0s 0 v={vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bfd1 fd1s 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bfd2 fd2s 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bfd3 fd3s 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bfd4 fd4s 0 v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Rfd0 fd0s fd0 1k
Rfd1 fd1s fd1 1k
Rfd2 fd2s fd2 1k
Rfd3 fd3s fd3 1k
Rfd4 fd4s fd4 1k
Cfd0 fd0 0 20f
Cfd1 fd1 0 20f
Cfd2 fd2 0 20f
Cfd3 fd3 0 20f
Cfd4 fd4 0 20f

* DQ mode: pol high, vs as set
Vafen afen 0 {afen_level}
Vvs0 vs0 0 {vdd*(dq_vs - 2*floor(dq_vs/2))}
Vvs1 vs1 0 {vdd*floor(dq_vs/2)}
Xdut vdd 0 dq vref outp outn y yb afen vdd vs0 vs1 fd0 fd1 fd2 fd3 fd4 vdd ib afctle
Coutp outp 0 10f
Coutn outn 0 10f
Cy y 0 10f
Cyb yb 0 10f

* samplers as loads, clocks held low (tracking) so that kickback stays off the output
Xsr vdd 0 outp outn 0 qr qbr sa_latch
Xsf vdd 0 outp outn 0 qf qbf sa_latch
Cqr qr 0 5f
Cqf qf 0 5f

.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(dq) v(vref) v(outp) v(outn) v(y)
tran 5p 12n 0 20p
let out = v(outp) - v(outn)
wrdata fbdelay_off.txt out v(dq) v(y)
destroy all
alter vafen dc = $&vsup
tran 5p 384n 0 20p
let out = v(outp) - v(outn)
wrdata fbdelay_on.txt out v(dq) v(y)
.endc
.end
