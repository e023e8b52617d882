* Behavioural stand-in for pad_esd
.subckt pad_esd VDDQ VSS pad
cpad pad VSS 200f
.ends pad_esd
