AF-CTLE offset balance with afen low
====================================

A first version zeroed the offset with afen low by turning both devices of the
offset pair on, so each side took half of the offset current. With both gates
at VDD the two devices sit in triode and join the two stage-1 outputs through
a few kilohms, which loads the differential signal. The hand AC run at tt
showed a DC gain of -4.7 dB instead of -1.05 dB and a gain at 800 MHz of -0.7
dB.

With afen low the offset tail now dumps its current to VDD through its own
switch, so no offset device conducts. The common mode of the outputs moves by
a few millivolts, which the common-mode loop absorbs.
