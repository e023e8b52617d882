Lane: write energy followed the share of ones
=============================================

Most of the write energy is the far-end ODT current of the ones. The lane's write seed gave 82
ones in its 176 bits (46.6 %), the fewest of all 127 seeds, and another seed raised the tt write
energy from 4.50 to 4.91 pJ/bit, so the figure depended on the pattern more than on the design.

Fix: we chose the traffic. The write burst is 208 bits of PRBS7 from seed 0x0e, which holds
exactly 104 ones, and 104 transitions in its 207 bit boundaries. The energy is taken over the
whole burst and divided by its 208 bits, and the lane prints the share of ones beside it.

In a development run at tt on 2026-12-20 the write took 4.71 pJ/bit: 0.94 from VDD and 2.76
from VDDQ for DQ, and 1.00 for the strobe pair shared over 8 DQ. The ``make lane`` run at tt on
the same day gave 4.708 pJ/bit.
