AF-CTLE offset current over temperature
=======================================

At the end of the postamble both DQS legs fall to 0 V, and the CTLE overshoots
that step. The hold offset must stay larger than the overshoot, or y rises and
stays high through the idle. With the offset current taken from the constant-gm
bias, dqs_idle at ss and -40 C counted one added edge (missed_edges = 1), and
the output ended 174 mV above its threshold after the postamble
(post_margin_mv = -174). At ss and 105 C it passed, by -11 mV at the output
that the comparator did not follow. In the locked row's 20 mismatch samples at
ss and -40 C, 13 missed an edge. These are ``signoff sim`` runs of dqs_idle at
ss with ``--at temp=-40,105``, 2026-12-20, before the fix.

The cause is the bias. A constant-gm current holds at each corner's own
temperature but falls at -40 C. A hand DC sweep of the cell over temperature
gave 13.7 uA at ss and -40 C against 19.5 uA at 105 C, and the input-referred
VOS at vs = 3 fell from 158 to 102 mV with it. The overshoot does not fall. We
put an afen-low receiver beside the DUT in a hand run of the same bench and
read its peak after the postamble: 163 mV at the output at ss at both ends,
114 mV at tt and 69 mV at ff.

The offset current makes its voltage across the CTLE's output resistance,
which the same sweep showed at 2.1 kohm (ss), 1.9 kohm (tt) and 1.6 kohm (ff),
within 2 % from -40 to 105 C. That resistance follows the res_high_po corner
and not the temperature, so the offset current should do the same. It is now
0.2 VDD, tapped from the common-mode divider, forced across a 36 kohm
res_high_po resistor by a small OTA and an lvt follower, and mirrored into the
offset sinks and the comparator tail. The VOS then stays within 1 mV from -40
to 105 C at each corner (hand DC sweep at vs = 1).

We also raised vs = 3 to about 280 mV at the input, since the overshoot, the
idle noise through the peaking and the offset's 3 sigma have to fit under it
at ss together (see "AF-CTLE offset budget"). The DQ codes 0 to 2 keep their
currents. The reference adds 30 uA, and vs = 3 adds 58 uA in the DQS
receiver only.

Figures from the dqs_idle runs at -40 and 105 C of the CI run of 2026-12-20 on a clean clone
(``.ci/run``, own rows dqs_idle_quiet_temps, dqs_burst_edges_temps and dqs_post_margin_temps),
with the cell of that day. The loop comparator and the strobe's swing have since
changed, and "AF-CTLE loop comparator" gives the figures of the later cell.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - edges
     - missed_edges
     - idle_margin_mv
     - post_margin_mv
     - y_delay_ps
   * - tt, -40 C
     - 0
     - 0
     - 252.6
     - 142.8
     - 615
   * - tt, 105 C
     - 0
     - 0
     - 226.2
     - 140.4
     - 595
   * - ss, -40 C
     - 0
     - 0
     - 236.0
     - 86.4
     - 695
   * - ss, 105 C
     - 0
     - 0
     - 206.8
     - 75.8
     - 665
   * - ff, -40 C
     - 0
     - 0
     - 267.7
     - 221.3
     - 565
   * - ff, 105 C
     - 0
     - 0
     - 239.8
     - 207.1
     - 565
