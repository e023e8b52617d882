* Pad with dual ESD diodes, 200 fF at 0.2 V and tt

.subckt pad_esd VDDQ VSS pad
* Each diode is two 1 x 25 um stripes, 104 um of junction edge, sized for
* about 1.3 A of HBM peak current (2 kV through 1.5 kohm) at roughly
* 13 mA/um. The kit models carry no ESD rating, so this size is a rule of
* thumb and is not simulated.
* The kit's ESD diodes (the _esd devices) are used: the plain junction diodes carry a
* series resistance of 1e-9 ohm, whose internal node stopped a lane run with a time step
* too small. The ESD device scales its area by 1.54, so area 32.47 gives the same 50 um2
* junction, and adds the kit's 1.1 ohm series resistor.
* VSS to pad, 64 fF at 0.2 V
XDn VSS pad sky130_fd_pr__diode_pw2nd_05v5_esd area=32.47 perim=104
* pad to VDDQ, 35 fF at 0.2 V
XDp pad VDDQ sky130_fd_pr__diode_pd2nw_05v5_esd area=32.47 perim=104
* the pad's estimated metal capacitance, the rest of the 200 fF
Cmetal pad VSS 100f
.ends pad_esd
