AF-CTLE small-signal response at the DQ operating point
* vdd and vddq are the corner's, from the header that signoff puts before this deck.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../cells/afctle.spice"
.include "../cells/sa_latch.spice"
.include "../cells/bias_gen.spice"

Vvdd vdd 0 {vdd}
* the AF-CTLE's own supply, for its current
Vdut vddut 0 {vdd}

* bias, three spare sinks
Ven ens 0 {vdd}
Ren ens en 200
Xbias vdd 0 en ib ib1 ib2 ib3 bias_gen
Cib1 ib1 0 50f
Cib2 ib2 0 50f
Cib3 ib3 0 50f

* inputs near VDDQ/6, driven differentially through 40 ohm
Vcm cm 0 {vddq/6}
Vinp inps cm dc 0 ac 0.5
Vinn inns cm dc 0 ac -0.5
Rinp inps inp 40
Rinn inns inn 40

* afen low, so no offset current is switched
Xdut vddut 0 inp inn outp outn y yb 0 vdd vdd 0 0 0 0 0 0 vdd ib afctle

* The two samplers on each output are in opposite clock phases at any time,
* so one sits with its clock high and the other with its clock low.
Xrise vdd 0 outp outn vdd qr qbr sa_latch
Xfall vdd 0 outp outn 0 qf qbf sa_latch
Cqr qr 0 5f
Cqbr qbr 0 5f
Cqf qf 0 5f
Cqbf qbf 0 5f

* decision loads, estimated: a dqs_dly input and its route
Cy y 0 10f
Cyb yb 0 10f

.control
* made before the first analysis, so they stay visible in later plots
let out_cm_v = 0
let ivdd_ma = 0
op
let out_cm_v = (v(outp) + v(outn))/2
let ivdd_ma = -1000*i(vdut)
ac dec 50 1meg 20g
let gain = db(v(outp) - v(outn))
meas ac dc_gain_db find gain at=1meg
meas ac gain_800_db find gain at=800meg
meas ac peak_gain_db max gain
meas ac f_peak max_at gain
let peaking_db = gain_800_db - dc_gain_db
let f_peak_ghz = f_peak/1g
echo "peaking_db = $&peaking_db"
echo "f_peak_ghz = $&f_peak_ghz"
echo "out_cm_v = $&out_cm_v"
echo "ivdd_ma = $&ivdd_ma"
.endc

.end
