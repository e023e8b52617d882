AF-CTLE idle offset pair
========================

With two DFE pairs in the cell, the one that the tail does not feed still sees
its gates toggle. Its source node floats, so each toggle moves charge between
the outputs through it. The delayed pair toggles a few gates after the direct
one, just as the direct step is settling, and at fd = 0 that pushed the middle
of the falling step from 0.639 UI to 0.789 UI at ss and 105 C (hand runs of
the fbdelay deck with and without the delayed pair, 2026-12-20).

A first fix held every idle tail at VDD through a small PMOS. That is wrong
for an NMOS pair, because a gate at VDD then turns its device on towards the
output, which sits near 1 V. The ctle_ac bench at ff showed it at once: a DC
gain of -11.5 dB, 21.8 dB of peaking near 957 MHz and 10 mV between the
outputs at zero input, since the comparator's own output now fed back into
the outputs through the idle pairs.

The weak gate that drives the delayed path is now a NOR with the selection as
its second input. While the direct pair is selected it holds its output low,
so the delayed pair's gates sit still, one high and one low, and its floating
tail has nothing to pump. The direct pair is left as it is when fd > 0, like
the hold pair on DQ, because gating it would put a gate into the shortest
loop. Its gates switch well ahead of the delayed step, so the charge it moves
does not reach the middle of that step.
With the NOR, fbdelay gives min_ui 0.596 and 0.641 at ss and -40 and 105 C,
and ctle_ac at ff gives 0.80 dB at DC and 4.95 dB of peaking (``signoff
sim``, 2026-12-20).

The weak NOR has since gone (see "AF-CTLE feedback delay: a ramp for each
decision edge"). While the direct pair is selected, both ramps are held at VDD
and Xqi and Xbi hold qd low and qbd high, so the delayed pair's gates again
stay still.
