* Behavioural stand-in for sa_latch
.subckt sa_latch VDD VSS inp inn clk q qb
bdecision decision VSS v = v(inp) > v(inn) ? {vdd} : 0
ain [decision clk VDD VSS] [ddecision dclk dhigh dlow] standin_adc
asample ddecision dclk dlow dlow dq dqb standin_dff
aout [dq dqb] [q qb] standin_dac
cinp inp VSS 10f
cinn inn VSS 10f
.ends sa_latch
