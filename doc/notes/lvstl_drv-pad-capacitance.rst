Pad capacitance of equal trim resistors
=======================================

After the uneven steps at ff we first built every trim leg from equal cells,
switch and resistor alike, so a 32-step leg was 32 resistors of 0.35 x 17.7 µm
(pull-down) or 0.35 x 32 µm (pull-up). The steps evened out, but the driver
alone put 352 fF on the pad in ODT at tt and 723 fF with both sides off (AC
hand run at 800 MHz and 0.2 V). Narrow resistors need many squares for a given
conductance, so the 63 cells of a unit had about 400 µm² of poly, and half of
each resistor's poly capacitance hangs on the pad.

The resistors now widen with the bit at roughly equal length (0.35 µm for the
two smallest legs up to 2.85 µm for the largest), about 35 µm² of trim
resistor a pull-down unit, and only the switches stay as equal cells. The
driver's pad capacitance is 215 fF in ODT and 538 fF with both sides off at tt
(signoff sim of the lvstl bench). What remains is mostly junction and overlap
capacitance of the pull-up FET sources on the pad and of the pull-down FET
drains and switches, which sit behind the pull-down resistors and show fully
when the pull-down is off.
