Bias current mismatch
=====================

The first bias generator used NMOS units of W 5 L 2 um and PMOS mirror devices
of W 8 L 2 um. Its corner currents were fine, but ten mismatch samples of the
bias bench at tt put the sinks between 18.7 and 21.7 uA, about 5 % sigma, and
the AF-CTLEs take that as tail current error.

Most of it comes from the core. In a constant-gm cell the threshold difference
between M1 and the four M2 devices appears across Rs, which carries only about
80 mV, so 2 mV of offset moves the current by 2.5 %. The mirror from M1 to the
sinks adds the rest.

We quadrupled the area of every matched device (NMOS W 10 L 4, PMOS W 16 L 4)
at the same current density and the same Rs, which still gives 19.9 uA at tt.
The same ten samples now give 19.3 to 20.8 uA, about 2.5 % sigma. The extra
gate area puts about 4 pF on n1, so the start-up after en rises grew from about
70 ns to 213 to 257 ns over the corners, which no use of the bias notices.
