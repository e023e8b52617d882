Channel impedance and delay at 800 MHz above the lossless figures
==================================================================

We first read the 40 Ω and 400 ps of the channel as figures to be met at 800 MHz. ``channel_check``
measures 51.9 − j12.4 Ω there (open and short input impedance of DQ) and 503 ps from the source to
half the received pulse peak, while sqrt(L/C) is 40 Ω and sqrt(LC) is 400 ps. To lose 6 dB in a
400 ps line the series resistance must reach 68 Ω at 800 MHz, close to ωL = 80 Ω, and a resistance
that rises as sqrt(f) brings an internal reactance of nearly the same size (52 Ω here). A rough
calculation shows that 40 Ω and 400 ps at 800 MHz would need L cut to about 5 nH, which would give
the edges about 22 Ω and 240 ps. We found no fix that keeps the specified loss, so the ladder keeps
40 Ω and 400 ps as its lossless figures and the check prints the 800 MHz figures beside them. The
lane and the model should expect the bulk of a bit to see about 53 Ω and to arrive about 100 ps
later than the lossless delay.
