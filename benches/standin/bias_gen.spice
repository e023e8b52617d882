* Behavioural stand-in for bias_gen
.subckt bias_gen VDD VSS en ib0 ib1 ib2 ib3
r0 ib0 VSS 50k
r1 ib1 VSS 50k
r2 ib2 VSS 50k
r3 ib3 VSS 50k
.ends bias_gen
