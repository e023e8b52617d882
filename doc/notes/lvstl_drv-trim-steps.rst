Uneven trim steps at the fast corner
====================================

In the first trimmed network every leg had its own resistor width and its own
switch, sized for 15 % of the leg, except that the smallest leg had a minimum
switch that took only 9 %. At tt the steps looked even, but at ff the step
from code 31 to 32 of the five pull-down units was 1.86 %, more than twice its
neighbours at about 0.83 % (hand run of the lvstl bench at ff). A ZQ search
landing there would be 2 % off.

The switches ran from 0.42 to 8.2 µm, and devices of different widths move
differently over corners (the kit scales its corner threshold shift by about
0.035 x 7 / W + 0.965, for one), on top of the unequal shares. The legs
stopped scaling together, so the 32-step leg gained about one step on the legs
below it.

Every switch is now a group of 2^k equal minimum devices, so each leg gives
its switch the same share of its resistance, and the binary ratios hold over
corners. The resistors kept their different widths, and the uneven steps did
not come back, so the switches were the cause. The largest step is 1.24 % at
ff, at code 0 where the steps of a linear conductance code are largest, and
the smallest is 0.62 % (signoff sim of the lvstl bench at ff). Ten mismatch
samples at tt keep the smallest step between 0.57 and 0.58 %.

With the wider range of the design note "Little trim room at the ends of the
driver range" the largest step is 1.55 % and the smallest 0.58 %, over the
three corners at their own temperatures and at -40 and 105 C (signoff sim of
the lvstl bench, 2026-12-21).
