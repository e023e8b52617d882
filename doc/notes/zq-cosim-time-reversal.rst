ZQ bench: Icarus under d_cosim stopped by a time reversal
==========================================================

The first ZQ bench ran orgalow_top in Icarus through d_cosim (``simulation="ivlng"``, 100 ps
output delay). Its runs logged ``Error: time reversal ... in Icarus Shim VPI!`` followed by
``XSPICE time is behind vtime``: at 6 ns in the first development run, at 246 ns in a 400 ns run
with XSPICE's own trtol of 1, and at 296 ns in the first whole run at tt with trtol 7, which
otherwise finished with pd 26 and pu 23 (2026-12-20). With trtol at 1000 the 400 ns ran clean.

Each error came about 1 ns after a clock edge, where the comparator outputs switch. ngspice
hands d_cosim a step's inputs once the step has converged, and the Icarus shim then moves
Verilog time up to the end of that step. The truncation check can still reject the step, and
the redone step asks Icarus for an earlier time, which it refuses. Rejected steps are routine on
these fast edges, and a trtol that never rejects a step gives up accuracy on the comparator's
regeneration, so no option makes the Icarus bench safe.

The logic now runs as a Verilated library built by ngspice's vlnggen script (``zq_logic.so``,
from benches/zq/zq_bench.sv and rtl/ at build time). Built without ``--timing`` it has no time of
its own and evaluates only when an input changes. A redone step hands it the same input values
again, which make no clock edge, so its state is unchanged. The logic samples a comparator two
clock edges after it decides, far outside any rejected step. A 400 ns development run at tt
with trtol 7 logged one ``XSPICE time is behind vtime`` at 296 ns and carried on, as expected.
The whole runs at tt, ss and ff and the ten mismatch samples logged no message from d_cosim
(signoff sim zq, 2026-12-20).

vlnggen reorders a module's ports, so the bench wrapper has one input and one output vector,
both listed MSB first in the deck.
