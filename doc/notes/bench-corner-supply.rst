Block benches at the nominal supply
===================================

Every deck in benches/ began with ``.param vdd=1.8 vddq=1.2`` on its second
line, so that it could run on its own. signoff puts the corner's header, which
sets vdd and vddq, before the deck, and ngspice keeps the last definition of a
parameter. Each block bench therefore ran at 1.8 V and 1.2 V at ss and ff too,
while the lane and the model, which write their own decks from the header,
ran at the corner's supply.

It came to light while taking the feedback delay apart on the extracted
AF-CTLE (2026-12-21): the fbdelay run at ss had qb resting at 1.80 V. A
two-line deck with ``.param vdd=1.71`` followed by ``.param vdd=1.8`` gives
1.8 V in ngspice 45.

The decks no longer set either parameter, and the unit test
benches.take_the_corner_supply fails on any deck under benches/ that does. On
the schematic, the fbdelay bench's clocked group at ss moved from 437 and
439 ps (fd 0, rise and fall, at 1.8 V) to 453 and 409 ps at 1.71 V, in a copy
of its deck run by hand with the clocked group alone.

Every figure of a block bench at ss or ff in a design note dated before
2026-12-22, and every crossed-corner run of "Crossed corners of the leaf
blocks", was made at 1.8 V and 1.2 V. Those notes have not been rerun. The
rows themselves are judged at the corner's supply from the CI run that follows
this change.
