Pad with ESD diodes: capacitance at 800 MHz and leakage
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/pad_esd.spice"

Vvddq vddq 0 {vddq}

* 50 ohm source, biased at 0.2 V for the AC run
Vsrc src 0 dc 0.2 ac 1
Rsrc src pad 50
Xpad vddq 0 pad pad_esd

.control
set noaskquit
let pad_cap_ff = 0

ac lin 1 800meg 800meg
let admittance = -i(vsrc)/v(pad)
let pad_cap_ff[0] = 1e15*imag(admittance)/(2*pi*800e6)

* leakage at 0.4 V
* The kit's diodes have a series resistance of under a nanohm, so a pad
* node behind 50 ohm settles with microamps of error current. The source
* resistance drops to 1 mohm here to pin the node.
alter vsrc dc = 0.4
alter rsrc r = 1e-3
op
let leak_na = 1e9*abs(i(vsrc))
let leak_vddq_na = -1e9*i(vvddq)

echo "pad_cap_ff = $&pad_cap_ff"
echo "leak_na = $&leak_na"
echo "leak_vddq_na = $&leak_vddq_na"
.endc
.end
