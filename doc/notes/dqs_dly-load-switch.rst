Switched loads that load the line while off
===========================================

The first unit loads put the switch between the delay node and the capacitor.
With a minimum pass gate (0.42 um each side) in front of a 1 x 1 um MIM unit, a
hand run of a four-stage test chain at tt (minimum inverters, eight units on
each of three nodes) went from 107 ps bare to 236 ps with every unit off and 546
ps with every unit on (on the one edge that settled), so an off unit cost about
0.4 of an on one. The pass gate is weak where it matters. At mid-rail both
devices see about 0.9 V of gate drive with body effect, and an operating point
run gave 24 kohm there. A wider gate fixes the resistance but adds junction in
proportion. A MOS varactor whose source and drain were switched between the
rails did worse in the same chain (312 ps off, 660 ps on, an off unit at 0.58 of
an on one), since the depletion and overlap capacitance stays when the channel
is off.

The switch now sits at the bottom plate of the MIM unit, from the plate to a
rail, with its gate at full drive whatever the node does. Off, the node sees
only the switch junction in series with the unit. A slow RC run of eight units
at tt gave 2.5 fF off against 26 fF on.

The native NMOS loads that later replaced the MIM units keep the switch at the
plate, which is the source and drain of the load device.
