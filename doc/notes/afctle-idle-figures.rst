DQS idle bench figures that started at a passing value
========================================================

The dqs_idle deck set edges, missed_edges and idle_margin_mv to 0 before the
run. A measure that fails in ngspice keeps the value it had, so a run that
never reached the edge count would have printed 0 edges and 0 missed edges,
which both rows take as a pass.

Every figure now starts at a failing value (1000 edges, -1000 mV of margin),
and so does every measure that a figure is computed from. If y never rises
after the first strobe edge, the deck stops with an error instead of
counting windows around a default delay. The deck also prints
post_margin_mv, the closest approach of the output to its threshold after
the last burst window, where the legs fall back to 0 V (see "AF-CTLE offset
current over temperature").
