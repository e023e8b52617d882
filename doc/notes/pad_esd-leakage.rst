Pad leakage read through a 50 ohm source
========================================

The first pad bench read the leakage at 0.4 V through the same 50 Ω source as
the AC run and gave 1709 nA at tt, ss and ff alike (hand runs of the pad
bench). Almost all of it came from pad_esd's pd2nw diode, and a leakage that
does not move with temperature is not a junction.

The kit's diode models carry a series resistance of under a nanohm (600 pΩ and
981 pΩ), so a pad node that is not pinned by a source settles with microvolt
errors that read as microamps. With the pad driven through 1 mΩ the leakage is
0.0011 nA at tt, 0.40 nA at ss and 0.0013 nA at ff (signoff sim of the pad
bench), where tt and ff sit at ngspice's gmin floor. The bench now drops the
source resistance to 1 mΩ for the leakage point.
