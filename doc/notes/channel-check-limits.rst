Channel check passed a line built for 80 ohm
============================================

``channel_check`` limited only the loss at 800 MHz and the pulse against the inverse FFT, so a
ladder generated for 80 Ω and 6 dB passed it, and so would a line of the wrong length. It printed
Z0 at 800 MHz (51.9 − j12.4 Ω) but held it to nothing, because that figure carries the skin
effect's internal reactance and sits well above the 40 Ω the line is built for (design note
"Channel impedance and delay at 800 MHz above the lossless figures").

We first tried the impedance that the pulse's edge sees at the near end, but with 50 ps edges the
skin resistance is still a fifth of ωL, and the near end read 48.5 Ω right after the edge,
rising to 57 Ω within 250 ps.

Fix: the check now works out Z0 and delay without the losses from the open and short input
impedance at 800 MHz. Those give the line's series impedance and shunt admittance. The internal
reactance of a skin-effect conductor is about the resistance it adds above DC, so removing
Re Z − Rdc from Im Z leaves the outer inductance. Each figure must lie within 10 % of 40 Ω and
400 ps. Runs of 2026-12-20:

=========================  ==========  ===========
Ladder                     Z0, Ω       delay, ps
=========================  ==========  ===========
committed (40 Ω, 400 ps)   37.8        392
built for 80 Ω             76.3        397
built for 500 ps           38.0        496
=========================  ==========  ===========

The last two run in CTest as cases that the check must refuse (``channel_impedance_caught`` and
``channel_delay_caught``).
