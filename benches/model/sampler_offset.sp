Model characterisation: sa_latch offset on a slow triangle
.include "setup.spice"

* The sampler sees its input behind an estimated 1 kohm AF-CTLE output at 1.0 V common mode
* and is clocked at 800 MHz; its output drives a real deser4.
* The input difference steps by 0.5 mV a cycle from -6 mV to +6 mV and back, changing in
* the middle of the low clock phase.
.param per=1.25n tedge=0.525n

Vdd vdd 0 {vdd}
Vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 575p {per})
Rck ckx clk 50

* ramp: cycle index that steps at each clock falling edge
Bidx idx 0 v = floor((time-{tedge})/{per}) + 0.5*(1+tanh(((time-{tedge}) - {per}*floor((time-{tedge})/{per}) - {per}/2)/17p))
Btri tri 0 v = -6m + 0.5m*(24 - abs(max(v(idx) - 1, 0) - 24))
Bvid vid 0 v = v(tri)
Bp inps 0 v = 1.0 + v(vid)/2
Bn inns 0 v = 1.0 - v(vid)/2
Rp inps inp 1k
Rn inns inn 1k

X1 vdd 0 inp inn clk q qb sa_latch
Vddl vddl 0 {vdd}
Xload vddl 0 q clk vddl lq0 lq1 lq2 lq3 lwclk lp0 lp1 lp2 lphase deser4
Cl0 lq0 0 5f
Cl1 lq1 0 5f
Cl2 lq2 0 5f
Cl3 lq3 0 5f
Clw lwclk 0 20f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(q) v(vid)
tran 5p 63n 0 20p
wrdata sampler_offset.txt v(vid) v(clk) v(q)
.endc
.end
