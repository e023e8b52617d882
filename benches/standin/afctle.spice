* Behavioural stand-in for afctle: 0 dB at DC, about 6 dB more above 800 MHz, and a
* feedback delay of 200 ps and 20 ps a code, the code from the deck's parameter standin_fd
.subckt afctle VDD VSS inp inn outp outn y yb afen pol vs0 vs1 fd0 fd1 fd2 fd3 fd4 rstb ib
bsum sum VSS v = v(inp) - v(inn) + v(offset)
rlow sum low 1k
clow low VSS 0.4p
bpeak peak VSS v = v(low) + 2 * (v(sum) - v(low))
rband peak band 1k
cband band VSS 50f
bout outp VSS v = 1.0 + v(band) / 2
bneg outn VSS v = 1.0 - v(band) / 2
bdecision decision VSS v = v(band) > 0 ? {vdd} : 0
ain [decision rstb] [ddecision drstb] standin_adc
agate [ddecision drstb] dy standin_and
ayb dy dyb standin_inv
adelay dy ddelayed afctle_loop
.model afctle_loop d_buffer(rise_delay={200p + 20p * standin_fd} fall_delay={200p + 20p * standin_fd})
aout [dy dyb ddelayed] [y yb delayed] standin_dac
* VOS of 25, 45, 65 or 90 mV; DFE (pol high) opposes the delayed decision, hold follows it
bsize size VSS v = 0.025 + 0.02 * (v(vs0) > {vdd/2} ? 1 : 0) + 0.04 * (v(vs1) > {vdd/2} ? 1 : 0) + 0.005 * (v(vs1) > {vdd/2} && v(vs0) > {vdd/2} ? 1 : 0)
bsign sign VSS v = (v(delayed) > {vdd/2} ? 1 : -1) * (v(pol) > {vdd/2} ? -1 : 1)
boffset offset VSS v = v(afen) > {vdd/2} ? v(size) * v(sign) : 0
rib ib VSS 50k
.ends afctle
