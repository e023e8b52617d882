Model characterisation: vref_dac output at every code
.include "setup.spice"

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* code as CMOS levels behind 200 ohm
Vcode code 0 0
Bc0 c0s 0 v={vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bc1 c1s 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bc2 c2s 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bc3 c3s 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bc4 c4s 0 v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bc5 c5s 0 v={vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Rc0 c0s c0 200
Rc1 c1s c1 200
Rc2 c2s c2 200
Rc3 c3s c3 200
Rc4 c4s c4 200
Rc5 c5s c5 200

Xdac vdd vddq 0 c0 c1 c2 c3 c4 c5 vref vref_dac
* the receiver's input and the slice's decoupling
Cload vref 0 45f
Cdecouple vref 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc vcode 0 63 1
wrdata vref.txt v(vref)
.endc
.end
