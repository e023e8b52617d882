sa_latch: clock to q of the NOR output latch
============================================

With sense inverters followed by a NOR SR latch and an output inverter, clock to
q at 10 mV overdrive was 460 ps at ss (1.71 V, 105 C) in a hand transient, over
the 400 ps we aim for. The falling edge of q passed through both NOR gates, one
of them rising through a series PMOS pair, so it took two stages more than the
core. Resizing the sense inverters and the NOR gates moved it by less than 20 ps.

The output latch is now push-pull: q is pulled up by a PMOS on o1 and pulled down
by an NMOS on the opposite sense inverter, with minimum keepers holding the
state. Both edges are then one stage after the core. With 2 um pull-ups the ss
figure fell to 305 ps, but the pull-up gate load on o1 depends on the held state
and the ramp test showed 1.75 mV of hysteresis. We use 1 um pull-ups, which give
0.6 to 0.9 mV of hysteresis and 323 ps worst-case clock to q at ss over 0.9 to
1.1 V common mode (signoff sim sampler, ss).
