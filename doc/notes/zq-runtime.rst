ZQ bench: run time
==================

The ZQ deck holds about 930 transistors: four lvstl_drv cells (the first replica, the two
cells of the second replica and the driver), the vref_dac and two zq_cmp. The comparators'
100 MHz clock sets the time step. Most points fall within half a nanosecond of a clock edge,
while the other transistors sit still between edges.

With the logic's reset values (settle 8 cycles, agree 16) the run needs about 380 clock
cycles. At the 27 s per 100 ns of the first KLU run below, that was 17 minutes a run, near an
hour for the three corners and over three hours for the ten mismatch samples, so we cut both
the cost of a cycle and the number of cycles.

Development runs of the first 100 ns of the deck at tt, with the logic in Icarus and the kit's
``.lib`` (2026-12-20, one ngspice thread, ``rusage all``, folders not kept):

=======================================  ======  ==========  ===========
100 ns of the deck                       points  iterations  analysis, s
=======================================  ======  ==========  ===========
sparse solver, XSPICE's trtol of 1        1103     4046        61.9
KLU, trtol 1                              1105     4070        27.0
KLU, trtol 7                               627     2598        19.1
KLU, trtol 7, gear integration             741     2898        21.5
KLU, trtol 7, device bypass                627     2608        14.7
as above, 150 ps clock edges               539     2318        12.0
=======================================  ======  ==========  ===========

The deck keeps KLU, bypass, ``set xtrtol=7`` and a clock with 150 ps edges, as a clock-tree leaf
gives. XSPICE lowers trtol to 1 for the whole circuit whenever an A device is present, and
``xtrtol`` restores ngspice's default of 7, which our other benches run with.

The bench controller also writes ZQ_SETTLE = 2, ZQ_AGREE = 2 and RESET_CYCLES = 2 before it
starts the sequence. A decision then takes 5 cycles instead of 25, and the ZQ step ends near
0.77 us instead of 3.3 us. The comparator gives the same answer on every sample of a
noise-free run, and two cycles of settling still leave 20 ns between a code change and the
decision that the loop uses.

Checks at tt
------------

Each setting was checked against the others on whole runs at tt with the corner's models from
signoff (2026-12-20, one ngspice thread). The first row is the bench as it runs, the second the
reset values of the ZQ registers (orgalow_zq --keep-defaults, on the kit's ``.lib``).

=================================  ====  ====  ============  ==========  ============
Run                                pd    pu    pull-down Ω   pull-up Ω   time
=================================  ====  ====  ============  ==========  ============
bypass, trtol 7, short registers   26    23    48.331        97.26       2 min 19 s
register reset values              26    23    48.333        97.23       12 min 59 s
bypass, trtol 1                    26    23    48.336        97.22       6 min 40 s
no bypass, trtol 7                 26    23    48.335        97.25       3 min 58 s
no bypass, trtol 1                 26    24    48.335        96.40       5 min 21 s
=================================  ====  ====  ============  ==========  ============

The bypass, trtol 1 run shared its core with a build, so its time reads long. The pull-down
agrees within 0.01 % in every run. At pu code 24 the node sits 0.6 mV above Vref, close to
the comparator's threshold in this circuit, and only the run with neither bypass nor trtol 7
kept that code. The pull-up then reads 0.9 % lower, which is one trim step.

Whole runs
----------

signoff sim zq, 2026-12-20, one ngspice thread a run on one core of a machine that other runs
kept busy. The second column is after the logic's later commits were merged, with a heavier
load on the machine, and gave the same figures.

=====================================  ============  ============
Run                                    first         second
=====================================  ============  ============
tt                                     2 min 19 s    2 min 51 s
ss                                     2 min 31 s    3 min 07 s
ff                                     3 min 24 s    4 min 04 s
tt and the ten mismatch samples        31 min 32 s   33 min 14 s
=====================================  ============  ============

A mismatch sample costs about 3 minutes, like a run at tt. The three corners and the ten
samples come to about 45 minutes of one core.
