zq_cmp: kickback through unequal source impedances
==================================================

With inp behind 120 ohm (the ZQ pad) and inn behind 5 kohm (the Vref tap), the
bench found a systematic offset of 0.67 mV at tt and 0.89 mV at ss with no
mismatch (signoff sim zqcmp). With both sources at 120 ohm it fell to 0.01 mV.
Each clk edge kicks the preamp drains, and the pair's gate-drain capacitance
carries the kick to two gates that the sources hold very differently. A larger
pair (64 um / 1 um) made it worse, 1.26 mV at tt, and its 1 mV resolution test
failed at ss.

Both inputs now have an equal 0.8 pF MIM capacitor to VSS inside the cell, so
the kick sees the same impedance on both gates. The systematic offset is then
0.13 to 0.24 mV over the corners, the 64 um pair resolves 1 mV everywhere, and
ten mismatch samples give a sigma of 0.96 mV (signoff sim zqcmp, tt, 10 samples).
