AF-CTLE decision edges
======================

y first came from q through two inverters. On a falling input the latch clears
qb first and q one gate later, so a hand run at tt with the DQS strobe (legs
swapping between 0.1 and 0.3 V) put y 464 ps after the pad crossing on the
rising edge and 572 ps on the falling one. The two DQS samplers are clocked
from those two edges, so the difference would skew the falling-edge sampler
against the rising-edge one by about 0.17 UI.

Balancing the latch itself, with a regular-threshold inverter ahead of the set
input and a stronger pull-up on the clear side, brought the edges to 461 and
506 ps but cut the feedback delay range at the falling edge, and fbdelay at ff
gave max_ui 1.06. That cut was dropped.

qb switches about one gate after the comparator on both edges, so y is now one
inverter from qb and yb one inverter from y. The same hand run gives 425 and
450 ps, and the feedback delay moved by less than 0.02 UI.

The latch has since gone (see "AF-CTLE feedback delay"). y still comes from qb
through one inverter, and qb is now one inverter from c, so both edges of y
take the comparator and two inverters.
