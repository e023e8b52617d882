Little trim room at the ends of the driver range
================================================

Each unit of the LVSTL driver is a data FET under a res_high_po network, a base resistor in
parallel with six binary trim legs, and ZQ calibration trims the five pull-down units to 48 Ω
and the five pull-up units to 96 Ω. The range must reach past the corners at both ends. A die a
little faster than ff, or a replica a few codes off the driver, would otherwise run the search
into code 0 or code 63 and raise zq_fail, although its impedance could still be trimmed into
tolerance.

The lvstl bench prints the room at each end as a percentage of the target. pd_room_code0_pct is
how far code 0 of the five pull-down units lies above 48 Ω and pd_room_code63_pct how far code
63 lies below it, and pu_room_code0_pct and pu_room_code63_pct do the same for the pull-up
against 96 Ω. trim_room_min_pct is the least of the four. The own rows driver_trim_room (each
corner at its own temperature) and driver_trim_room_temps (-40 and 105 C at each corner) ask
for at least 8 %.

Cause
-----

The cell as it stood left 5.1 % (pull-down, 50.46 Ω) and 4.0 % (pull-up, 99.81 Ω) at code 0 at
ff and -40 C, and 3.7 % (46.23 Ω) and 5.4 % (90.77 Ω) at code 63 at ss and 105 C. Both rows
failed at 3.70 %.

The FET sits outside the trimmed network and moves much further than the resistors. We fitted
code 0, 32 and 63 of every run to a fixed FET resistance in series with the base conductance
plus 63 equal steps. The pull-down FET came out at 23 Ω at ff and -40 C and 52 Ω at ss and
105 C, and the pull-up FET at 39 and 110 Ω, while the base resistors moved only from 230 to
323 Ω and from 460 to 637 Ω. At code 32 the five pull-down units gave 36.4 Ω at ff and -40 C
and 56.3 Ω at ss and 105 C, a factor of 1.55. Code 0 was only 1.6 to 1.8 times code 63 at any
one condition, so just 1.09 was left between code 0 at the fast end and code 63 at the slow end
(50.46 against 46.23 Ω), where 8 % at both ends needs 1.17.

Fix
---

We widened the network's range at both ends with longer base resistors and shorter trim legs.
The FETs, the switches and the pre-driver are unchanged, so the gate loads, the edges and the
skew tuning stay as they were. The switches stay minimum devices, so their share of every leg
grows from 9 to 11 % (pull-down) and from 6 to 7 % (pull-up). The share is still the same in
every leg, which keeps the binary ratios over corners.

==============================  ==============  ==============
Unit, nominal values            Before          After
==============================  ==============  ==============
Pull-down base, w = 5.73 µm     278 Ω, 3.62 µm  288 Ω, 3.79 µm
Pull-down leg for one step      20.5 kΩ         16.9 kΩ
Pull-up base, w = 5.73 µm       566 Ω, 8.70 µm  592 Ω, 9.155 µm
Pull-up leg for one step        42.3 kΩ         36.5 kΩ
==============================  ==============  ==============

A leg for one step is the resistor and its switch, and leg k is this divided by 2^k. The leg
resistors keep their widths and were shortened to match, on the 5 nm grid.

We sized the first cut from the fit above for 8.7 % at each end. It gave 8.75 % at code 0 at ff
and -40 C but only 8.16 % at code 63 at ss and 105 C (pull-down). The fit took every leg to
move over corners as before, but the minimum switches, which move more than the resistors, now
take a larger share of each leg. The second cut shortened the pull-down legs by another 0.5 % and
both base resistors by about 0.3 %, which brought both ends to 8.4 %. The cell carries the
second cut.

Results
-------

The figures come from signoff sim of the lvstl bench at tt, ss and ff on 2026-12-21, once on
the cell before the change and once after. Each run covers every corner at its own temperature
and, for the temps rows, at -40 and 105 C. The locked corners put ss at 105 C and ff at -40 C,
so those rows stand for both. Each entry reads before / after, and the rooms are in % of the
target.

======  =======  ===========  ===========  ===========  ===========
Corner  Temp, C  pd code 0    pd code 63   pu code 0    pu code 63
======  =======  ===========  ===========  ===========  ===========
tt      27       30.2 / 34.2  22.0 / 26.4  28.7 / 34.0  24.2 / 27.0
tt      -40      24.4 / 28.2  27.3 / 31.7  23.1 / 28.3  28.9 / 31.7
tt      105      37.7 / 41.9  15.7 / 20.1  36.0 / 41.5  18.6 / 21.4
ss      -40      41.5 / 45.9  16.8 / 21.6  41.6 / 47.5  16.5 / 19.5
ss      105      56.2 / 60.9  3.7 / 8.4    55.6 / 62.0  5.4 / 8.4
ff      -40      5.1 / 8.5    39.3 / 43.1  4.0 / 8.4    40.9 / 43.4
ff      105      20.4 / 23.9  25.6 / 29.4  17.1 / 21.9  29.7 / 32.2
======  =======  ===========  ===========  ===========  ===========

trim_room_min_pct is now 8.40 % at ff and -40 C and 8.42 % at ss and 105 C, so both rows are
met with about 0.4 % to spare. The codes nearest 48 Ω and 96 Ω move towards the middle at the
corners (pull-down 4 / 5 and pull-up 3 / 5 at ff, 56 / 49 and 53 / 49 at ss, 27 / 24 and
24 / 24 at tt).

Step size
---------

A wider range with the same 63 codes gives larger steps. The code is linear in conductance, so
the relative step is largest at code 0 and smallest at code 63. The bench also prints the step
from the found code to the next stronger one (pd_step_cal_pct, pu_step_cal_pct), which is the
most that the search can leave behind. The steps below are in %, before / after.

======  =======  ===========  ===========  ===========  ===========  ===========  ===========
Corner  Temp, C  pd largest   pd smallest  pu largest   pu smallest  pd found     pu found
======  =======  ===========  ===========  ===========  ===========  ===========  ===========
tt      27       1.17 / 1.47  0.58 / 0.64  1.21 / 1.47  0.59 / 0.65  0.83 / 1.00  0.88 / 1.01
tt      -40      1.23 / 1.54  0.61 / 0.68  1.25 / 1.53  0.62 / 0.68  0.94 / 1.13  0.97 / 1.13
tt      105      1.12 / 1.40  0.55 / 0.61  1.18 / 1.43  0.57 / 0.62  0.71 / 0.85  0.78 / 0.92
ss      -40      1.24 / 1.55  0.58 / 0.65  1.25 / 1.52  0.58 / 0.63  0.79 / 0.95  0.79 / 0.91
ss      105      1.12 / 1.39  0.54 / 0.60  1.18 / 1.43  0.54 / 0.59  0.59 / 0.70  0.61 / 0.70
ff      -40      1.24 / 1.54  0.62 / 0.69  1.27 / 1.54  0.64 / 0.70  1.16 / 1.40  1.27 / 1.39
ff      105      1.10 / 1.36  0.52 / 0.58  1.17 / 1.42  0.56 / 0.60  0.89 / 1.00  1.13 / 1.07
======  =======  ===========  ===========  ===========  ===========  ===========  ===========

The largest step is now 1.55 %, a little above the 1.5 % we aim for. We accept it because the
steps above 1.5 % lie in the first four codes of the range and only at -40 C, and the room
above the target keeps every corner off them. Hand runs of the decks after the change at ss and
-40 C and at ff and -40 C, which printed the whole sweep, put the largest step at code 0
(1.55 %) and at code 3 to 4 (1.54 %). The search ends at code 5 or higher even at ff and -40 C, where the step
at the found code is 1.40 %, and at tt it is 1.00 %. The architecture's "ZQ calibration"
budgets 1 % for the LSB in a three-sigma sum of about 6 % against the 10 % limit, so the fast
and cold corner adds 0.4 % to that sum, and a die beyond it that lands in the first codes adds
0.55 %. Every step stays above 0.57 %, so the trim is monotonic.

Other driver figures
--------------------

The driver's other figures from the same runs, before / after. The codes are those nearest
48 Ω and 96 Ω, at which the bench runs its transient and its capacitance points.

======  =======  =============  =============  =============  ===========  ===========  =============
Corner  Temp, C  skew, ps       ODT, fF        off, fF        rise, ps     fall, ps     VOH, mV
======  =======  =============  =============  =============  ===========  ===========  =============
tt      27       -10.8 / -10.5  215.2 / 220.1  538.7 / 527.9  57.0 / 57.4  62.8 / 62.2  399.0 / 400.1
tt      -40      -3.5 / -3.4    220.2 / 218.9  514.4 / 508.5  55.8 / 56.1  56.4 / 56.1  400.3 / 399.8
tt      105      -19.2 / -19.1  210.8 / 217.7  552.4 / 539.5  60.4 / 56.8  69.1 / 68.4  399.9 / 400.8
ss      -40      19.9 / 20.1    216.4 / 223.7  585.8 / 572.2  85.1 / 87.5  63.6 / 62.8  379.7 / 379.7
ss      105      -4.4 / -4.4    207.2 / 218.8  648.6 / 628.6  81.0 / 83.4  78.8 / 77.5  379.6 / 379.5
ff      -40      -21.3 / -21.3  219.0 / 213.7  425.5 / 425.1  40.0 / 39.9  48.4 / 48.2  419.4 / 418.1
ff      105      -27.6 / -27.2  210.4 / 211.3  472.7 / 467.4  45.5 / 47.0  60.3 / 60.2  419.9 / 420.9
======  =======  =============  =============  =============  ===========  ===========  =============

The skew (tdelay_skew_ps) moves by 0.4 ps at most and driver_skew_temperature stays met, with
-27.2 ps at ff and 105 C against its 31.25 ps. The pad capacitance in ODT (pad_cap_odt_ff)
grows by up to 12 fF (at ss and 105 C) and falls by 5 fF at ff, and with both sides off
(pad_cap_hiz_ff) it falls by up to 20 fF. The largest ODT figure is 223.7 fF at ss and -40 C,
against 220.2 fF before. The edges (trise_ps, tfall_ps) move by less than
4 ps and VOH at the found codes (voh_cal_v) by less than 1.5 mV. VOL at the found codes
(vol_cal_v) stays below 33 nV.

ZQ
--

We ran the zq bench with signoff sim at tt, ss and ff, and its mismatch row with ten samples at
tt, on the changed cell (2026-12-21). The figures before are those of the design note "ZQ bench"
(2026-12-20), which were not run again. The comparator errors are from the runs after the
change.

======  =======  =======  =============  =============  =========  ==========
Corner  pd code  pu code  Pull-down, Ω   Pull-up, Ω     Pad error  Node error
======  =======  =======  =============  =============  =========  ==========
tt      26 / 24  23 / 23  48.33 / 48.18  97.26 / 96.96  +1.36 mV   -1.53 mV
ss      56 / 49  52 / 48  48.09 / 48.12  96.81 / 96.87  +1.74 mV   -1.57 mV
ff      3 / 5    1 / 4    48.68 / 48.31  98.55 / 98.07  +1.80 mV   -3.85 mV
======  =======  =======  =============  =============  =========  ==========

zq_pulldown is met at every corner. The ten mismatch samples gave pull-downs from 47.74 to
48.65 Ω (sigma 0.28 Ω), pull-ups from 95.77 to 97.96 Ω, pd codes 23 to 25 and pu codes 22 to 24,
so zq_pulldown_mismatch is met as well. Before the change the samples spread from 47.60 to
48.81 Ω (sigma 0.43 Ω). At ff the search now ends four or five codes above code 0 rather than
one to three.

The model and lane benches were not run on the changed cell. Their driver characterisation and
trained codes will move with it.
