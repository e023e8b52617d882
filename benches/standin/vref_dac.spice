* Behavioural stand-in for vref_dac
.subckt vref_dac VDD VDDQ VSS c0 c1 c2 c3 c4 c5 vref
bcode code VSS v = (v(c0) > {vdd/2}) + 2*(v(c1) > {vdd/2}) + 4*(v(c2) > {vdd/2}) + 8*(v(c3) > {vdd/2}) + 16*(v(c4) > {vdd/2}) + 32*(v(c5) > {vdd/2})
btap tap VSS v = (16 + v(code)) / 174 * v(VDDQ)
rout tap vref 2k
.ends vref_dac
