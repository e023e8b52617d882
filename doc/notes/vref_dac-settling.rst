Vref settling after a full-scale code change
============================================

The first ladder used units of 5.73 x 3.0 um (about 243 ohm, 42 kohm in all)
behind a six-level binary tree of NMOS switches. In the settling part of the
vref bench, run by hand with the deck pointed at that cell and 40 fF on vref,
the step from code 0 to code 63 took 17.9 ns to come within 1 mV at tt and
23.4 ns at ss, against the 20 ns that training at 100 MHz allows.

The switches are not what is slow, since doubling their width made the step
slower in hand runs at ss. The ladder is. Charging the output and the mux
nodes through 0.43 V pulls the taps near code 63 down by as much as 120 mV,
and the ladder recovers with its lowest RC mode. Everything that hangs on the
taps counts in that mode. The wide poly alone was 0.54 pF, and the tree keeps
every one of its 126 switches and 62 nodes connected to some tap, which adds
about as much again.

A second cut narrowed and shortened the units to 2.85 x 0.6 um (about 212 ohm,
37 kohm), cutting the poly to about 0.16 pF and the resistance by 13 %. It
settled in 14.6 ns at ss with 40 fF on vref, but in 20.7 ns with 80 fF (hand
runs of the vref bench at ss), so it had no room for a heavier load.

The cell now uses that ladder with an 8 x 8 decoded mux. A column line closes
one tap switch in each of eight groups, and a row line connects one group bus
to vref, so only two switches sit in series and far fewer junctions load the
ladder. With 45 fF on vref (the afctle's inn measured 24 fF in an AC run at
tt, plus 20 fF of route) the worst change settles in 9.5 ns at tt, 11.9 ns at
ss and 7.4 ns at ff (vref bench under signoff). At ss it still settles in
16.7 ns with 100 fF. The ladder draws 40 uA at ff, under the 50 uA limit. The
smaller units leave the head mismatch at about 2 % of a step, and ten
mismatch samples at tt gave steps from 6.43 to 7.38 mV.
