Model characterisation: DQ AF-CTLE small-signal response for the pole and zero fit
.include "setup.spice"

Vvdd vdd 0 {vdd}
Vdut vddut 0 {vdd}
Vvddq vddq 0 {vddq}

Xbias vdd 0 vdd ib ib1 ib2 ib3 bias_gen
Cib1 ib1 0 20f
Cib2 ib2 0 20f
Cib3 ib3 0 20f

* DQ at VDDQ/6 behind 40 ohm, the pad and a 48 ohm termination; the fit takes the ratio of
* the output to the input pin, so the source network drops out
Vin ins 0 dc {vddq/6 * 88/48} ac 1
Rin ins inp 40
Xpad vddq 0 inp pad_esd
Rodt inp 0 48
Vvref vrefs 0 {vddq/6}
Rvref vrefs inn 18k
Cvref inn 0 2p

* afen low, so the offset pair carries no current
Xdut vddut 0 inp inn outp outn y yb 0 vdd vdd 0 0 0 0 0 0 vdd ib afctle
Coutp outp 0 10f
Coutn outn 0 10f
Cy y 0 10f
Cyb yb 0 10f

* the two samplers, one tracking and one deciding, as at any time on a read
Xrise vdd 0 outp outn vdd qr qbr sa_latch
Xfall vdd 0 outp outn 0 qf qbf sa_latch
Cqr qr 0 5f
Cqbr qbr 0 5f
Cqf qf 0 5f
Cqbf qbf 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let offset_out = v(outp) - v(outn)
let offset_in = v(inp) - v(inn)
let common_out = (v(outp) + v(outn))/2
wrdata ctle_op.txt offset_out offset_in common_out
ac dec 40 1meg 20g
let hre = real((v(outp) - v(outn))/v(inp))
let him = imag((v(outp) - v(outn))/v(inp))
wrdata ctle_ac.txt hre him
.endc
.end
