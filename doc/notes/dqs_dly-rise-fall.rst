Rise and fall delays of the output splitter
===========================================

The first splitter fed clk through the pass gate and clkb through the inverter.
In hand runs at code 0 the rising delay from in to clk was 29 ps shorter than
the falling one at tt and 30 ps at ff, while the line itself matched within 2 ps
at tt. Every inverter in the path has a partner of the other edge, but the pass
gate has none, and its rising and falling edges differ with the corner.

clk now takes the inverter, so its path has inverters only, and the pass gate
with its cross-coupled pair sets clkb to cross clk. The stage inverters went
from 2 to 2.3 um of PMOS to bring their rise and fall slopes closer, and the
splitter and driver PMOS were set at tt. The dqsdelay bench (signoff sim at each
corner) gives a largest difference of 8.0 ps at tt, 16.4 ps at ss and 6.3 ps at
ff over all codes. The ss figure comes at low codes, where most units are off.
The NMOS junctions of the off switches on the low nodes and the PMOS junctions
on the high nodes both take more charge on the rising edge of in, which we take
to be the cause.

With the native NMOS loads the same bench gives 6.4 ps at tt, 5.2 ps at ss and
7.8 ps at ff (2026-12-20).
