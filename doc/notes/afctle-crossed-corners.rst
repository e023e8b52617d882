Crossed corners of the AF-CTLE
==============================

The locked corners take ss only hot at the low supplies and ff only cold at
the high ones, with res and cap following the process. We ran the three
AF-CTLE benches that carry its rows (fbdelay, dqs_idle and ctle_tran) once at
each of the four crossings of "Crossed corners of the leaf blocks", by hand and
outside CI, on 2026-12-20. Every run used the committed cell with bias_gen in
place, no mismatch samples, and cores 6 and 7 only.

=====================  =======  =====  ======  ===========  ========
Crossing               Process  VDD    VDDQ    Temperature  res, cap
=====================  =======  =====  ======  ===========  ========
ss_cold                ss       1.71   1.14    -40 C        high
ff_hot_low             ff       1.71   1.14    105 C        low
ss_rc_low              ss       1.71   1.14    105 C        low
ff_rc_high             ff       1.89   1.26    -40 C        high
=====================  =======  =====  ======  ===========  ========

ss_cold was run as ``signoff sim signoff/orgalow.toml BENCH --corner ss --at
temp=-40 --samples 0``, and its rows were judged by signoff. The other three
were run as ``signoff sim build/crossed.toml BENCH --corner NAME --samples 0``
from the temporary configuration described in that note, with the benches
fbdelay, dqs_idle and ctle_tran and no rows of its own. Their figures were
compared with the limits of the locked and own rows by hand.

Every crossing meets every row. Nothing was changed in the cell and no row was
added.

Feedback delay
--------------

Bench fbdelay (step from the DRAM legs through the DQ line). min_ui is the
slower edge at fd = 0 and must be at most 0.8 UI. max_ui is the faster edge
at fd = 31 and must be at least 1.2 UI (rows fb_delay_min, fb_delay_max and
their temperature rows).

===========  ===============  ===============  ======  ======  =======
Crossing     fd = 0 rise /    fd = 31 rise /   min_ui  max_ui  step_mv
             fall, UI         fall, UI
===========  ===============  ===============  ======  ======  =======
ss_cold      0.551 / 0.596    3.161 / 3.374    0.596   3.161   112.8
ff_hot_low   0.425 / 0.493    1.595 / 1.908    0.493   1.595   91.0
ss_rc_low    0.575 / 0.597    2.072 / 2.729    0.597   2.072   106.3
ff_rc_high   0.401 / 0.511    1.773 / 2.002    0.511   1.773   118.4
===========  ===============  ===============  ======  ======  =======

The shortest code keeps at least 0.2 UI of margin. The longest code is
shortest at ff_hot_low (1.59 UI), the only crossing with the fast process at
the low supply.

DQS idle and postamble
----------------------

Bench dqs_idle (200 ns of idle with 30 mV peak of noise, then a burst and the
postamble). edges and missed_edges must be 0, and post_margin_mv at least 45
mV.

===========  =====  ============  ==============  ==============  ==========
Crossing     edges  missed_edges  idle_margin_mv  post_margin_mv  y_delay_ps
===========  =====  ============  ==============  ==============  ==========
ss_cold      0      0             236.0           86.4            695
ff_hot_low   0      0             219.9           175.2           575
ss_rc_low    0      0             211.3           157.6           625
ff_rc_high   0      0             246.1           124.4           605
===========  =====  ============  ==============  ==============  ==========

The post margin is smallest at ss_cold, 41 mV above the row. At ss_rc_low it
is about twice the 75.6 mV that "AF-CTLE offset budget" gives for the locked
ss corner, so the low passives help here. We did not probe the overshoot to
find out why.

VOS ramps
---------

Bench ctle_tran, each threshold taken from an edge of y. The own rows ask for
vos0_mv from 15 to 45 mV, vos1_mv from 30 to 60 mV, vos2_mv from 50 to 100
mV, vos3_mv from 230 to 400 mV, vos_dfe_mv of at least 30 mV and vos_failures
of 0.

===========  =======  =======  =======  =======  ==========  ============
Crossing     vos0_mv  vos1_mv  vos2_mv  vos3_mv  vos_dfe_mv  vos_failures
===========  =======  =======  =======  =======  ==========  ============
ss_cold      26.7     45.8     73.1     259.5    40.7        0
ff_hot_low   22.7     43.3     70.4     255.0    46.4        0
ss_rc_low    27.3     49.8     81.0     246.9    50.1        0
ff_rc_high   24.6     45.2     69.3     273.6    42.5        0
===========  =======  =======  =======  =======  ==========  ============

The tightest figure is vos3_mv at ss_rc_low, 17 mV above its lower limit. The
same runs printed an output swing with afen high of 574 to 893 mV and a
latency of 356 to 398 ps.

The runs took about 100 s (fbdelay), 17 s (dqs_idle) and 230 s (ctle_tran)
each.
