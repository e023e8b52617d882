Idle noise for the DQS bench
============================

The first dqs_idle deck drew its noise from trrandom. Under signoff the
mismatch samples change the random seed, and two samples of a probe deck gave
0.43 and 0.68 for the same trrandom value at 0.5 ns, so the noise would differ
from sample to sample. The noise is now a fixed sum of 100 tones every 20 MHz
up to 2 GHz with Schroeder phases, injected as opposite currents into the two
pads and scaled for 30 mV peak of pad difference.

The first edge counter integrated the magnitude of a capacitor current driven
by a smooth copy of y. The trapezoidal integration rang on that current, the
count came out near ten per edge, and a 30 ns probe of the idle took 177 s
with the counter against 12 s without it. The deck now counts changes of y on
a 10 ps grid after the run, which costs nothing during the simulation.
