Model vos deck: DQ into its ESD diode
=====================================

The model's vos deck ramps both receivers through each vs code and reads VOS from the edges of
y. For the strobe's code 3, whose VOS is near 280 mV, the ramps run to +-450 mV. The DQ receiver
followed the same difference about Vref, so at ss (Vref 190 mV) its pad went to -0.26 V and its
ESD diode to VSS into conduction. On the transistors with shared model bins (note "Kit
transistors on one shared copy of their model bins") the run stopped at 970 ns at ss with a time
step too small at the diode's inner node (``signoff sim signoff/orgalow.toml lane --corner ss``,
2026-12-21). The same deck on the expanded transistors passed four runs of four, so the deck
sat on a numerical edge that a change in the last digits moved it across.

DQ never runs at code 3, and its VOS there was only printed. The DQ input is now held within
+-250 mV of Vref, the span of codes 0 to 2, and the characterisation reads the DQ VOS at codes 0
to 2 only. The read path refuses a DQ code whose VOS was not characterised. The lane at ss then
ran its characterisation through, and ``signoff sim signoff/orgalow.toml model --corner ff``
gave eye_1e12_ui 0.724 and af_gain_ui -0.036 (0.7248 and -0.0360 in the CI run at 8fd1023).
