pad_esd: a lane run stopped in a pad diode
==========================================

The CI run of 2026-12-20 stopped the ff read deck of the lane at 63.5 ns with "timestep too
small; trouble with xslice.xpaddq.xdp", the pad-to-VDDQ diode of DQ, during the read burst.
Two earlier runs with device bypass had stopped in the same diodes, so bypass was dropped,
but the fault was not the bypass.

Cause: the kit's plain junction diodes (sky130_fd_pr__diode_pw2nd_05v5 and _pd2nw_05v5)
carry a series resistance of 0.98 and 0.6 nohm, which the area divides further. ngspice
gives such a diode an internal node joined to the pad by a conductance near 1e11 S, and the
Newton steps at that node fail now and then, whatever the step.

Fix: pad_esd uses the kit's ESD diodes (the _esd devices), which set the junction's own
series resistance to zero and add a 1.1 ohm resistor, as an ESD path has. Their area is
scaled by 1.54 inside the device, so area 32.47 keeps the 50 um2 junction. A one-off ngspice
op at tt on 2026-12-20, with both kinds side by side (its deck was not kept), showed the same
junction capacitances (34.9 and 64.4 fF at 0.2 V) and series resistances of 0.6 and 0.98 nohm
against 0; the pad bench at tt (signoff sim, the same day) gave the same 199 fF. The second CI
run of 2026-12-20, at commit 4f86345, passed the ff read deck.
