AF-CTLE feedback delay: a ramp for each decision edge
=====================================================

The delayed DFE pair (Xep, Xen) follows the decision through one of two ramps.
After a rising decision the NMOS Xd in afctle_ramp discharges ramp_rise from
VDD into its capacitor bank. When the ramp passes the threshold of its sense
inverter, near 1 V at every corner, the sense output pulls qbd low and, one gate
later, pulls qd high, and qd going high resets the ramp to VDD through Xr. A
falling decision does the same with ramp_fall, which clears qd and sets qbd.
Both ramps are the same NMOS discharge of the same bank from VDD to the same
threshold, so the delay after a rising decision and after a falling one do not
depend on how a PMOS compares with an NMOS at the corner or temperature.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Role
   * - afctle_ramp
     - Xd NMOS 0.85/0.15 at VSS, Xs and Xe in series above it, Xr PMOS 6 um,
       Xa PMOS 2 um, Xi PMOS minimum
     - Xd sets about 40 ps a unit at ss. Xs stops the ramp once the delayed
       decision has switched and Xr then resets it. Xa holds the resting ramp
       at VDD, Xi holds it while the direct pair is selected.
   * - afctle_bank
     - 31 unit MIMs (w 2, l 1.5: 7.1 fF, 8.7 fF at high cap), one PMOS switch
       to VDD a bit, 0.84 um a unit
     - The fd capacitance. A set bit's bottom plate sits at VDD, a clear bit's
       floats near VDD.
   * - afctle_sense
     - NMOS 0.42/0.5, PMOS 2/0.15
     - Threshold 0.98 V at ss, 0.97 V at tt, 0.98 V at ff (DC sweep)
   * - Xqu, Xqn, Xbu, Xbn, Xlq, Xlb
     - Set and clear devices, weak keepers
     - Drive qd and qbd while a sense output is high, hold them between
   * - Xqi, Xbi
     - Minimum NMOS and PMOS on sele
     - qd low and qbd high while the direct pair is selected
   * - Xfs
     - Unit inverter from qb
     - rise_start, the rising ramp's start and hold signal

The falling ramp starts from qb itself and the rising one from rise_start, one
inverter later. qb's rising edge, after a falling decision, comes 18 to 30 ps
after its falling edge (tt, ss and ff), and the inverter balances it.

Each ramp runs only while the delayed decision disagrees with the decision, so
a short pulse that returns before the trip leaves the delayed pair alone and Xa
restores the ramp. The ramps rest at VDD and every bit's bottom plate sits at or
near VDD, so a code change at rest moves almost no charge. A bit switched off
still lifts a resting ramp through its switch's gate overlap and channel
charge, by some 20 mV as we estimate it. With Xa at 0.5 um, whose time constant
with the bank is about 5 ns at fd = 31 and ss, the lift came out as a 2.1 ps
step (against about 13 ps) at ff and 105 C where the fbdelay bench changes
codes (signoff sim of fbdelay at ff,
2026-12-21). Xa at 2 um, with Xfs a unit inverter to drive it, gives a smallest
step of 12.1 ps there (signoff sim of fbdelay at ff, 2026-12-21).
With Xa at 2 um that time constant is about 1.3 ns, so after a code change in
the lane the delay settles within a few nanoseconds.

The bench's first sweep of this structure also found the delayed pair in an
arbitrary state after a code change from fd = 0, because the keepers had held
whatever the operating point gave them. fd = 6 after fd = 0 read 1036 ps
against 908 ps for the same code in the slot before (hand run at ss, 105 C,
2026-12-21). Xqi and Xbi now hold qd low and qbd high while the direct pair is
selected, which agrees with a low decision.

Why the weak NOR path was neither monotonic nor matched
-------------------------------------------------------

The earlier path drove one node e from qb through a weak NOR and sharpened it
with two inverters. e rose through the NOR's two series PMOS and fell through
its NMOS. At ss the PMOS edge slows by a fifth from 105 to -40 C while the NMOS
edge stays put, so no pair of sizes balances both ends: fd = 31 took 1631 ps
after a rising decision and 2147 ps after a falling one at 105 C, and 1979 ps
and 2113 ps at -40 C (fbdelay, clocked group, signoff sim at ss, 2026-12-21).
The first inverter's threshold also sat nearer one rail than the other, and qbd
always switched one inverter ahead of qd, which turned the pair off before on
after a rising decision and on before off after a falling one.

The capacitors gave the steps. Each bit was one MIM, and the kit's edge shrink
(0.245 um at high cap) makes the bits 1, 1.9, 3.7, 7.3 and 14.4 times the unit
at ss. Bits 0, 1 and 2 each sat behind a 0.42 um switch, so the four units of
bit 2 charged through the same resistance as the one unit of bit 0 and counted
for less within the ramp: fd = 4 came 38 ps before fd = 3 after a rising
decision at ss and 105 C. A clear bit's bottom plate floated and a falling e
pushed it below VSS, where its switch and junction conduct, which loaded the
falling edge by an amount that depended on the code and on how long e had
rested. e itself never reached the rails through the weak gate between edges,
so the delay followed the data: fd = 31 after a rising decision at ss and 105 C
took 1636 ps for the first edge after the operating point and 1475 ps for the
edges after it (hand run of the per-code deck, 2026-12-21).

Cuts that missed
----------------

Two other structures were tried in hand runs of the per-code deck at ss, 105 C
and ff, -40 C (2026-12-21) before this one:

1. Two NMOS ramps precharged by the decision itself, with a NAND latch on the
   ramps for qd and qbd. The edges matched within 25 ps at every code tried
   (fd = 31: 2354 and 2350 ps at ss), but the latch switched slowly on a slow
   ramp, which put fd = 1 at 780 ps (1.25 UI) and the step at 52 ps.
2. Two complementary ramps on the two gates of the delayed pair, one pulled up
   and one pulled down, so that the pair switches where they cross. fd = 1 came
   at 567 ps, but fd = 31 took 1882 ps after a rising decision and 1281 ps
   after a falling one at ss. The enable device sat between the rail and the
   timing device, where body effect slowed the rising ramp, and the ramps had
   not reached the rails when the next edge came.

The structure above, with the sense inverter and the set and clear devices in
place of a latch, brings fd = 1 to 0.69 to 0.71 ns at ss and 105 C.

Results
-------

The figures below come from ``signoff sim signoff/orgalow.toml fbdelay`` at
each corner with ``--at temp=-40,105`` (and 27 at tt) and ``--samples 0``,
2026-12-21. Before is the weak NOR path on the present bench, after is this
path. step_min_ps and rise_fall_max_ps come from the sweep with the sampler
clocks held, min_ui and max_ui from the clocked group.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - min_ui before
     - min_ui after
     - max_ui before
     - max_ui after
     - step_min_ps before
     - step_min_ps after
     - rise_fall_max_ps before
     - rise_fall_max_ps after
   * - tt, -40 C
     - 0.516
     - 0.515
     - 2.013
     - 1.934
     - 3.2
     - 19.6
     - 135.4
     - 40.8
   * - tt, 27 C
     - 0.547
     - 0.545
     - 1.911
     - 2.020
     - -7.5
     - 19.4
     - 231.0
     - 39.4
   * - tt, 105 C
     - 0.626
     - 0.621
     - 1.850
     - 2.078
     - -13.6
     - 18.6
     - 354.8
     - 45.4
   * - ss, -40 C
     - 0.604
     - 0.609
     - 3.167
     - 2.957
     - 0.1
     - 33.5
     - 136.6
     - 51.2
   * - ss, 105 C
     - 0.648
     - 0.654
     - 2.609
     - 3.124
     - -57.2
     - 31.1
     - 689.1
     - 37.8
   * - ff, -40 C
     - 0.471
     - 0.465
     - 1.383
     - 1.313
     - 3.1
     - 11.2
     - 95.8
     - 22.4
   * - ff, 105 C
     - 0.471
     - 0.472
     - 1.375
     - 1.422
     - -4.4
     - 12.1
     - 224.3
     - 45.7

The step is about 40 ps (0.065 UI) at ss at both temperatures, 23 ps at tt and
14 ps at ff. The two edges of one code now differ by at most 31 ps for codes 1
to 31 at any corner and temperature. The largest figures of the rise_fall rows come from
fd = 0, the direct pair, which this change leaves alone: 52 ps at ss and -40 C
(317 and 369 ps with the sampler clocks held) and 45 ps at ff and 105 C.

fd = 1 now sits at 0.69 to 0.71 ns at ss and 105 C (1.11 to 1.14 UI), against
0.48 and 0.60 ns before, so at ss no code lies between fd = 0 and 1.1 UI. The
rows hold, but the range of 0.8 to 1.2 UI that the specification asks for is
covered at ss only from 1.1 UI up. fd = 1 is set by the fixed load of a ramp,
mostly the junctions and overlaps of the bank's clear bits and the drains of
the reset and hold devices, so narrower bank switches and a smaller Xr are
where to look.

The fd path loads qb with one unit inverter and the falling ramp's Xd and Xa,
5.9 um of gate against 3.3 um for the weak NOR, and leaves q alone. The other
AF-CTLE benches move little (``signoff sim`` with ``--samples 0``, before on the
earlier cell and after on this one, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Before
     - After
   * - ctle_tran, tt
     - vos0, vos1, vos2, vos3, vos_dfe (mV), failures
     - 25.3, 46.1, 73.5, 274.5, 43.7, 0
     - 25.1, 46.0, 73.3, 274.2, 44.1, 0
   * - ctle_tran, ss
     - vos0, vos1, vos2, vos3, vos_dfe (mV), failures
     - 24.1, 44.1, 71.8, 256.7, 43.4, 0
     - 24.0, 43.9, 71.7, 256.4, 43.8, 0
   * - ctle_tran, ff
     - vos0, vos1, vos2, vos3, vos_dfe (mV), failures
     - 25.9, 47.5, 75.1, 284.2, 50.5, 0
     - 25.8, 47.4, 74.9, 283.9, 50.8, 0
   * - ctle_ac, tt, ss, ff
     - peaking (dB)
     - 5.82, 6.43, 4.86
     - 5.84, 6.42, 4.86
   * - ctle_ac, tt, ss, ff
     - DC gain (dB)
     - 0.60, 0.27, 0.80
     - 0.60, 0.27, 0.80
   * - dqs_idle, ss, -40 and 105 C
     - edges, missed edges
     - 0, 0 and 0, 0
     - 0, 0 and 0, 0
   * - dqs_idle, ss, -40 and 105 C
     - post_margin_mv
     - 86.4 and 75.8
     - 86.5 and 75.9
   * - dqs_idle, ss, -40 and 105 C
     - y_delay_ps
     - 695 and 665
     - 705 and 675

Per-code delays with the sampler clocks held, from the same runs, each code
from the first slot that holds it:

ss, 105 C
.. list-table::
   :header-rows: 1

   * - fd
     - Before, rising (ps)
     - Before, falling (ps)
     - After, rising (ps)
     - After, falling (ps)
   * - 0
     - 333
     - 368
     - 333
     - 371
   * - 1
     - 484
     - 595
     - 711
     - 692
   * - 2
     - 499
     - 639
     - 754
     - 733
   * - 3
     - 548
     - 704
     - 798
     - 775
   * - 4
     - 510
     - 710
     - 844
     - 819
   * - 5
     - 572
     - 780
     - 887
     - 860
   * - 6
     - 616
     - 832
     - 931
     - 902
   * - 7
     - 670
     - 892
     - 975
     - 944
   * - 8
     - 685
     - 929
     - 996
     - 995
   * - 9
     - 736
     - 989
     - 1037
     - 1035
   * - 10
     - 778
     - 1037
     - 1079
     - 1076
   * - 11
     - 825
     - 1091
     - 1119
     - 1116
   * - 12
     - 832
     - 1111
     - 1160
     - 1156
   * - 13
     - 872
     - 1159
     - 1200
     - 1195
   * - 14
     - 920
     - 1225
     - 1238
     - 1240
   * - 15
     - 957
     - 1272
     - 1278
     - 1279
   * - 16
     - 1007
     - 1293
     - 1331
     - 1328
   * - 17
     - 1049
     - 1334
     - 1371
     - 1367
   * - 18
     - 1083
     - 1364
     - 1412
     - 1406
   * - 19
     - 1119
     - 1398
     - 1452
     - 1444
   * - 20
     - 1143
     - 1460
     - 1488
     - 1485
   * - 21
     - 1179
     - 1496
     - 1528
     - 1524
   * - 22
     - 1122
     - 1542
     - 1559
     - 1562
   * - 23
     - 1132
     - 1581
     - 1598
     - 1600
   * - 24
     - 1126
     - 1603
     - 1645
     - 1645
   * - 25
     - 1132
     - 1640
     - 1684
     - 1683
   * - 26
     - 1218
     - 1737
     - 1716
     - 1724
   * - 27
     - 1224
     - 1776
     - 1754
     - 1762
   * - 28
     - 1232
     - 1793
     - 1792
     - 1800
   * - 29
     - 1230
     - 1832
     - 1830
     - 1837
   * - 30
     - 1217
     - 1866
     - 1866
     - 1875
   * - 31
     - 1214
     - 1903
     - 1904
     - 1912

ff, -40 C
.. list-table::
   :header-rows: 1

   * - fd
     - Before, rising (ps)
     - Before, falling (ps)
     - After, rising (ps)
     - After, falling (ps)
   * - 0
     - 210
     - 240
     - 210
     - 232
   * - 1
     - 299
     - 338
     - 399
     - 395
   * - 2
     - 314
     - 358
     - 412
     - 406
   * - 3
     - 334
     - 379
     - 426
     - 419
   * - 4
     - 337
     - 393
     - 439
     - 434
   * - 5
     - 358
     - 416
     - 452
     - 446
   * - 6
     - 378
     - 437
     - 467
     - 459
   * - 7
     - 399
     - 459
     - 479
     - 474
   * - 8
     - 413
     - 480
     - 492
     - 492
   * - 9
     - 434
     - 503
     - 506
     - 505
   * - 10
     - 453
     - 525
     - 519
     - 520
   * - 11
     - 473
     - 545
     - 531
     - 534
   * - 12
     - 489
     - 564
     - 546
     - 547
   * - 13
     - 508
     - 585
     - 559
     - 560
   * - 14
     - 528
     - 607
     - 573
     - 574
   * - 15
     - 547
     - 629
     - 586
     - 587
   * - 16
     - 566
     - 649
     - 602
     - 603
   * - 17
     - 585
     - 670
     - 616
     - 617
   * - 18
     - 604
     - 690
     - 629
     - 630
   * - 19
     - 623
     - 711
     - 641
     - 642
   * - 20
     - 640
     - 730
     - 654
     - 657
   * - 21
     - 659
     - 750
     - 666
     - 669
   * - 22
     - 677
     - 770
     - 678
     - 682
   * - 23
     - 696
     - 790
     - 691
     - 695
   * - 24
     - 715
     - 810
     - 706
     - 711
   * - 25
     - 734
     - 829
     - 719
     - 724
   * - 26
     - 757
     - 848
     - 734
     - 732
   * - 27
     - 775
     - 868
     - 746
     - 745
   * - 28
     - 793
     - 886
     - 759
     - 757
   * - 29
     - 811
     - 905
     - 772
     - 770
   * - 30
     - 830
     - 924
     - 784
     - 783
   * - 31
     - 848
     - 943
     - 797
     - 795
