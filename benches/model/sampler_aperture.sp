Model characterisation: sa_latch aperture from a step swept through the clock edge
.include "setup.spice"

* The sampler sees its input behind an estimated 1 kohm AF-CTLE output at 1.0 V common mode
* and is clocked at 800 MHz; its output drives a real deser4.
* A 10 mV step about the offset arrives at -40 ps + 5 ps n after clock edge n. In the first
* run it goes from 0.2 amp below the offset to 1.8 amp above it, in the second from 1.8 amp
* below to 0.2 amp above, so the decision turns where 10 % and 90 % of the aperture see it.
.param bsign=1 amp=10m per=1.25n tedge=0.525n

Vdd vdd 0 {vdd}
Vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 575p {per})
Rck ckx clk 50

* step: windows from a quarter period before each edge, the step at -40 ps + 5 ps n
Bph ph 0 v = (time-{tedge}+{per}/4) - {per}*floor((time-{tedge}+{per}/4)/{per})
Bcyc cyc 0 v = floor((time-{tedge}+{per}/4)/{per})
Bstp stp 0 v = 0.25*(1+tanh((v(ph)-{per}/4+40p-5p*v(cyc))*1e9/0.017))*(1-tanh((v(ph)-{per}+0.1n)*1e9/0.017))
Bvid vid 0 v = {sampler_vos}+{bsign}*0.8*{amp}+{amp}*(2*v(stp)-1)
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
tran 5p 38n 0 20p
wrdata sampler_late.txt v(vid) v(clk) v(q)
destroy all
alterparam bsign=-1
reset
tran 5p 38n 0 20p
wrdata sampler_early.txt v(vid) v(clk) v(q)
.endc
.end
