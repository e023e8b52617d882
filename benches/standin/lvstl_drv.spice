* Behavioural stand-in for lvstl_drv: units of 240 and 480 ohm, trimmed about 0.94 % a code
.subckt lvstl_drv VDD VDDQ VSS din oe odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ pden0 pden1 pden2 pden3 pden4 puen0 puen1 puen2 puen3 puen4 pad
rslew din slow 1k
cslew slow VSS 50f
bhigh high VSS v = min(max(v(slow) / {vdd}, 0), 1)
bpd code_pd VSS v = (v(pd0) > {vdd/2}) + 2*(v(pd1) > {vdd/2}) + 4*(v(pd2) > {vdd/2}) + 8*(v(pd3) > {vdd/2}) + 16*(v(pd4) > {vdd/2}) + 32*(v(pd5) > {vdd/2})
bpu code_pu VSS v = (v(pu0) > {vdd/2}) + 2*(v(pu1) > {vdd/2}) + 4*(v(pu2) > {vdd/2}) + 8*(v(pu3) > {vdd/2}) + 16*(v(pu4) > {vdd/2}) + 32*(v(pu5) > {vdd/2})
bnpd units_pd VSS v = (v(pden0) > {vdd/2}) + (v(pden1) > {vdd/2}) + (v(pden2) > {vdd/2}) + (v(pden3) > {vdd/2}) + (v(pden4) > {vdd/2})
bnpu units_pu VSS v = (v(puen0) > {vdd/2}) + (v(puen1) > {vdd/2}) + (v(puen2) > {vdd/2}) + (v(puen3) > {vdd/2}) + (v(puen4) > {vdd/2})
bdown pad VSS i = v(pad) * v(units_pd) / 240 * (0.7 + 0.0094 * v(code_pd)) * (v(odt) > {vdd/2} ? 1 : (v(oe) > {vdd/2} ? 1 - v(high) : 0))
bup VDDQ pad i = (v(VDDQ) - v(pad)) * v(units_pu) / 480 * (0.7 + 0.0094 * v(code_pu)) * (v(odt) < {vdd/2} && v(oe) > {vdd/2} ? v(high) : 0)
cpad pad VSS 100f
.ends lvstl_drv
