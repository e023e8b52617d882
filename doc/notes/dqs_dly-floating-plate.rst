Charged floating plates after an idle
=====================================

With an NMOS switch from every bottom plate to VSS, the plate of an off unit
floats and leaks towards VSS. On a node that sits high through the idle, the
unit then holds the whole supply across it, and the first falling edge drives
the plate below ground until the switch conducts, so the unit loads that edge as
if it were on. A hand run of a 16-stage test chain at ss, code 0, starting from
the idle operating point, lost the first strobe pulse. The pulse narrowed from
625 ps at the input to about 350 ps at stage 8 and died before stage 16, so the
first output edge came with the second input pulse. A lost edge would put deser4
one bit out of step with the other sampler.

Loads on the nodes that sit high while in idles low now switch to VDD through a
PMOS switch, and only the nodes that sit low keep NMOS switches. Each floating
plate then leaks towards its own node's level. Hand runs of the dqsdelay circuit
at codes 0, 64 and 127 put the first strobe edges after the idle operating point
within 0.6 ps of the later ones at tt and ff. At ss and code 127 the first
rising edge is 28 ps later than the settled one, which is incomplete settling of
the heavily loaded stages and not a charged plate (it shrinks with code and is
gone at code 0). The block assumes that in idles low, as the DQS AF-CTLE's rstb
and hysteresis ensure.

The native NMOS loads that replaced the MIM units (see "Loads whose delay
tracks the corners less") hold every plate at a rail whether the unit is on or
off, so no plate floats through an idle.
