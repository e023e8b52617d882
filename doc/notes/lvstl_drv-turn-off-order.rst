Late pull-down turn-off held back the pad rise
==============================================

One cut fed din straight into the pull-up NAND2, two stages ahead of the pull-
down side, to make up for the pull-up's late turn-on as a source follower. The
pad then rose 108 ps later than it fell at tt (hand run of the lvstl bench),
and the pull-down gate was still above 0.9 V when the pull-up gate passed 0.9
V on a rising edge.

On a ground-terminated line the pad falls as soon as the pull-up lets go, so a
falling edge follows the pull-up's turn-off and the pull-down only finishes
the level. A rising edge, in turn, waits for the pull-down to turn off. Giving
the pull-up side the shorter path made every fall early and every rise late.

Both sides now have six stages. down_n rises fast and falls slowly, so the
pull-down is off before the pull-up conducts and comes on after the pad has
fallen. Both edges of the pull-up gate are slow, because they set both pad
edges, and a weak PMOS in the last up_n inverter trims the delays. The skew is
now 6, -12 and 1 ps at tt, ss and ff, and the VDDQ current never rises above
its level in the high state during a falling edge (hand run at tt).
