* Pad with dual ESD diodes

.subckt pad_esd VDDQ VSS pad
* ESD current from VSS into the pad, 50 um2 and 104 um of perimeter
XDn VSS pad sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=104
* ESD current from the pad into VDDQ, same size
XDp pad VDDQ sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=104
* the pad's estimated metal capacitance
Cmetal pad VSS 100f
.ends pad_esd
