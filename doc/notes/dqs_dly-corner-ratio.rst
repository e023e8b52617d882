Loads whose delay tracks the corners less
=========================================

The MIM line reached 1.236 UI at ff and 3.44 UI at ss (dqsdelay, CI run of
2026-12-20), a ratio of 2.78. A 0.64 UI eye needs 1.64 UI at ff so that it
never splits across the two ends, and the landed lane's own ff code (105 of
127) already put the eye's late edge past the end. The ratio is the drive's
1.65 times the 1.7 of a 1.12 um MIM unit. With the largest step about 15 %
above the mean, 25 ps at ss allows about 2.76 ns over 127 steps, so at 2.78 the
line cannot pass 1.0 ns at ff. Larger MIM units lower the ratio slowly (about
2.3 for a 4 um unit), and each would need ten times the capacitance, with
stages and current to match.

The step row needs loads whose capacitance does not grow at ss. We tried two.

The kit's accumulation varactor (sky130_fd_pr__cap_var_lvt, 1 x 0.4 um a unit,
its plate driven low when on and high when off) loses capacitance at ss, where
its oxide is thicker and its threshold higher. In a six-stage test chain with 8
units on each of two nodes a unit added 8.7 ps at ss and 8.0 ps at ff (signoff
sim at each corner), and the whole line gave a largest step of 16.8 ps and
1.99 UI at ss (dqsdelay, signoff sim), and 1.82 UI at ff in a run that signoff
then voided. We dropped it because its model takes cosh of the voltage across
it. At -40 °C the Newton steps of the operating point throw the last loaded
node hundreds of volts off the rails, ngspice reports the overflow as an error
and signoff voids the run. Nodesets at the idle levels cured tt and ss but not
the bench at ff. An operating-point run of the lane's read deck at ff failed
the same way, under gmin stepping and under source stepping alike.

The loads are now native NMOS gates (sky130_fd_pr__nfet_03v3_nvt, 1.5 x 0.9 um
a unit) whose source and drain form the plate, driven the same way. A native
channel forms near 0 V, so a unit counts over most of the swing, and BSIM keeps
the operating point well behaved (the same lane deck at ff now solves without
an error). The test chain compared the candidates, per unit at tt, ss and ff,
with the native unit at 1.4 um there:

=========================  =======  =======  =======  =====  ==============
Load                       tt (ps)  ss (ps)  ff (ps)  ss/ff  off at tt (ps)
=========================  =======  =======  =======  =====  ==============
MIM 1.12 x 1.12 um         9.0      14.8     5.4      2.72   1.5
varactor 1 x 0.4 um        8.4      8.7      8.0      1.08   1.3
native NMOS 1.4 x 0.9 um   9.0      11.1     7.4      1.51   3.9
native NMOS 2.5 x 0.5 um   8.7      10.4     7.3      1.44   5.3
low-Vt NMOS 0.42 x 1.0 um  6.3      8.0      5.1      1.59   2.3
=========================  =======  =======  =======  =====  ==============

The last column is what an off unit adds at tt, mostly through the overlap of
gate and plate, which a longer channel keeps small. The dqsdelay bench (signoff
sim, 2026-12-20) gives for the line:

======  =============  =============  ========  ===========  ==================  =========
Corner  step_max (ps)  step_min (ps)  range_ui  delay0 (ps)  rise_fall_max (ps)  ivdd (uA)
======  =============  =============  ========  ===========  ==================  =========
tt      12.7           10.0           2.19      1280         6.4                 1219
ss      15.3           12.2           2.71      1659         5.2                 1149
ff      10.6           8.1            1.80      1020         7.8                 1288
======  =============  =============  ========  ===========  ==================  =========

The ratio is now 1.51, the largest step at ss has 39 % margin and the range at
ff covers one UI plus a 0.8 UI eye. The cost is the off units. The delay at
code 0 rose from 813, 1080 and 626 ps to 1280, 1659 and 1020 ps at tt, ss and
ff, and a hand run of the deck at tt put the current at 689 uA at code 0 and
1219 uA at code 127, against 495 and 1022 uA for the MIM line. The lane's DQS
delay codes and its strobe timing have to be derived again from these delays.
