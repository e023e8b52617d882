DQS return to idle after the postamble
======================================

At the end of the postamble DQS_t is low and DQS_c high, and both legs then
fall to 0 V through the ODT. That is a positive differential step of about 200
mV at the pads, and the CTLE's peaking overshoots it by about 150 mV at the
output before it settles. With vs = 3 at about 95 mV (input-referred) the
dqs_idle bench at ss counted one added edge (missed_edges = 1) about 1.4 ns
after the postamble, and y then stayed high.

vs = 3 now switches in an extra branch of the offset tail, decoded from vs0
and vs1, so codes 0 to 2 keep 23, 48 and 65 mV for DQ and code 3 gives 147 mV
(ctle_tran at tt). A hand run of the dqs_idle bench at ss then passed the
postamble with missed_edges = 0 and an idle margin of 105 mV, and 20 mismatch
samples at each of tt, ss and ff give idle margins of 51 to 143 mV with no
edge missed or added. The larger hysteresis delays y by about 20 ps more at
ss, which the DQS delay training absorbs.

That fix held at each corner's own temperature only. At ss and -40 C the
constant-gm offset current fell and the postamble failed again, and vs = 3
now sits near 280 mV on a temperature-stable current (see "AF-CTLE offset
current over temperature").
