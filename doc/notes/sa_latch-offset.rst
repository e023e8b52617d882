sa_latch: offset sigma over the limit
=====================================

With an 8 um / 0.35 um input pair (two fingers) and 3 um / 0.15 um cross-coupled
NMOS, 20 mismatch samples at tt gave an offset sigma of 5.47 mV (signoff sim
sampler, tt, 20 samples), over the 5 mV limit. The pair alone accounts for about
3.4 mV, since the kit scales the short-channel threshold mismatch up by about
1.2 at L = 0.35 um. Series sources on the gates showed that 0.17 of a
cross-coupled NMOS threshold shift reaches the input, and at 0.45 um2 those
devices add about 2 mV.

The pair is now 16 um / 0.3 um (4.8 um2, about 2.6 mV) and the cross-coupled NMOS
4 um / 0.25 um (about 1.1 mV at the input). Twenty samples then gave a sigma of
3.7 mV with the 10 fF load, and 3.69 mV (-7.65 to 6.85 mV) with the real deser4
as load (signoff sim sampler, tt, 20 samples). Clock to q at ss stayed near
330 ps, and the input capacitance rose from 8 fF to 15 fF while tracking.
