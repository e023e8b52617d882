sa_latch: state-dependent load from a NAND output latch
=======================================================

The first cut drove a NAND SR latch straight from the StrongARM nodes o1 and o2.
A hand transient at tt with +-10 mV about 1.0 V, toggling every cycle, returned
q = 1 on every edge, so the threshold had moved by more than 10 mV towards the
last decision. The NAND input that sees the held state has its stack turned on,
so its gate capacitance (and so the load on o1 or o2) depends on the previous
decision, and the lighter node wins the next race. We now buffer o1 and o2 with
equal sense inverters, whose load does not depend on the held state, and drive
the output latch from those. The same deck then toggled correctly at 10 mV.
