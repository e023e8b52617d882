Model characterisation: legs of the bench DRAM's output stage
.include "setup.spice"

* One NMOS leg of each kind as benches/lane/dram.spice builds them, gate at VDD. The pull-down
* must give 48 ohm at VDDQ/6 and the pull-up VOH = VDDQ/3 into 48 ohm.
Vgate gate 0 {vdd}
Vpad pad 0 {vddq/6}
Xdown pad gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsupply supply 0 {vddq}
Vhigh high 0 {vddq/3}
Xup supply gate high 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let pd_legs = v(pad) / (-i(vpad)) / 48
let pu_legs = v(high) / 48 / i(vhigh)
wrdata dram_legs.txt pd_legs pu_legs
.endc
.end
