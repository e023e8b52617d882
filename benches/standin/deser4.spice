* Behavioural stand-in for deser4, with the cell's timing: counted from edge 0, the first clk
* rising edge after the release, wclk rises at edge 4w + 1 and falls at edge 4w + 3, which
* updates q0..q3 with the bits taken at edges 4w to 4w + 3, q0 the earliest. p0..p2 are the
* shift stages, p0 the newest, and phase is high after edges 4w and 4w + 1
.subckt deser4 VDD VSS d clk rstb q0 q1 q2 q3 wclk p0 p1 p2 phase
ain [d clk rstb VDD VSS] [dd dclk drstb dhigh dlow] standin_adc
ainv drstb dreset standin_inv
ashift0 dd dclk dlow dreset s0 s0b standin_dff
ashift1 s0 dclk dlow dreset s1 s1b standin_dff
ashift2 s1 dclk dlow dreset s2 s2b standin_dff
ashift3 s2 dclk dlow dreset s3 s3b standin_dff
atwo dhigh dclk dlow dreset div2 div2b standin_tff
afour dhigh div2b dlow dreset wclkd wclkdb standin_tff
aword0 s3 wclkdb dlow dreset w0 w0b standin_dff
aword1 s2 wclkdb dlow dreset w1 w1b standin_dff
aword2 s1 wclkdb dlow dreset w2 w2b standin_dff
aword3 s0 wclkdb dlow dreset w3 w3b standin_dff
aphase wclkdb dclk dlow dreset ph phb standin_dff
aout [w0 w1 w2 w3 wclkd s0 s1 s2 ph] [q0 q1 q2 q3 wclk p0 p1 p2 phase] standin_dac
.ends deser4
