Model characterisation: lvstl_drv current against pad voltage, every pd and pu code
.include "setup.spice"

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* trim code as CMOS levels behind 200 ohm, one code for both sides
Vcode code 0 0
Bb0 b0s 0 v={vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bb1 b1s 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bb2 b2s 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bb3 b3s 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bb4 b4s 0 v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bb5 b5s 0 v={vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Rb0 b0s b0 200
Rb1 b1s b1 200
Rb2 b2s b2 200
Rb3 b3s b3 200
Rb4 b4s b4 200
Rb5 b5s b5 200

* enables, static
Vhi hi 0 {vdd}

* two pull-down units on through odt, as the first ZQ replica has them, on a pad
Xdown vdd vddq 0 0 0 hi b0 b1 b2 b3 b4 b5 0 0 0 0 0 0 hi hi 0 0 0 0 0 0 0 0 downpad lvstl_drv
Xdownpad vddq 0 downpad pad_esd

* two pull-up units on, din and oe high, on an internal node as in the second replica
Xup vdd vddq 0 hi hi 0 0 0 0 0 0 0 b0 b1 b2 b3 b4 b5 0 0 0 0 0 hi hi 0 0 0 up lvstl_drv

* both nodes forced together, each through its own ammeter
Vforce force 0 0.4
Vadown force downpad 0
Vaup force up 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc vforce 0.18 0.62 0.02 vcode 0 63 1
let code = v(code)
let idown = i(vadown)
let iup = -i(vaup)
wrdata lvstl_dc.txt code idown iup
.endc
.end
