txser duty cycle and q/qb skew on a single-ended output stage
=============================================================

The first cut of the txser output stage drove q and qb from two separate
clocked-inverter muxes, each followed by two inverters, with no coupling
between the two sides. On the 1010 section of the txser testbench at tt
(hand run with 20 fF on each output) the high bit at q was 601 ps wide and
the low bit 649 ps, a duty-cycle error of 0.077 UI against the limit of
0.05 UI, and the q/qb skew was 24 ps.

The cause is that every rising edge at q is launched by a falling clock
edge through a pfet stack and every falling edge by a rising clock edge
through an nfet stack. The path has five inverting stages from the ck pin,
so the rise and fall asymmetries of the stages do not cancel, and the clock
buffer, the mux and the output inverters each added 7 to 9 ps in the same
direction.

We fixed it in two steps. Cross-coupled inverter pairs between the two
output sides (on the first driver stage and on q and qb) and between the two
clock input buffers make each q edge an average of a rising and a falling
path, which took the error to 0.019 UI and the skew to 6 ps in a second hand
run at tt. The mux pfet stack and the driver pfets were then widened to about
three times the nfets. A standalone run of the output stage at tt, ss and ff
(clock buffers, muxes and drivers, 20 fF loads) gave rise and fall delays
within 1.4 ps of each other at every corner, and the full testbench at tt
with 20 fF loads gave 0.005 UI and 1.7 ps of skew.

With the lvstl_drv inputs as the load (driver enabled, codes 32, pads into
48 ohm) the registered txser testbench under signoff gave a duty-cycle error
of 0.010 UI at tt, 0.008 UI at ss and 0.006 UI at ff, with q/qb skew of 3.2,
2.6 and 1.8 ps.
