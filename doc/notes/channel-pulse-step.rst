Channel pulse check at the lane's time step
===========================================

The pulse check compared the channel's transient with the inverse FFT of its S21 at a 5 ps
largest step, while the lane runs the same netlist at 20 ps. At the lane's step
(``tran 10p 12n 0 20p``) the check gave 2.26 % of the peak against its 2 % tolerance, with the
largest difference at about 600 ps, where the pulse's leading edge arrives.

We first suspected the comparison, which interpolated the transient linearly onto the reference's
6.1 ps grid. Comparing at the transient's own time points instead gave 2.23 %, and a 65536-point
transform for a finer reference gave the same, so the error lies in the simulation. A finer ladder
did not help either (30 and 40 sections gave 2.78 % and 2.67 %), and neither did dropping the
8 GHz dielectric branch (2.50 %). The error falls with the square of the step (0.19 % at 5 ps),
as the trapezoidal rule's does: ngspice's truncation-error control, at its default ``trtol`` of 7,
lets a linear ladder run at the full 20 ps through the 50 ps edges.

Tightening the control fixes it. Runs of the check on 2026-12-20:

=============  ===============  ===========
trtol          pulse error, %   time points
=============  ===============  ===========
7 (default)    2.23             650
3              1.19             684
2              0.79             707
1              0.46             752
=============  ===============  ===========

The lane deck and the check then took one set of transient settings (``lane_transient`` in
src/common/ngspice.hpp, at the time a 10 ps print step, a 20 ps largest step and ``trtol=3``), and the check compares
at the transient's own points. ``gear`` integration was worse (4.09 %).

The tighter control costs the lane much more than it costs the channel alone. Against a
development run at the default ``trtol``, the ``make lane`` run at tt on 2026-12-20 took 17593
time points for the write deck instead of 11448 and 33211 for the read deck instead of 22864, and
8.59 CPU seconds a simulated bit instead of 5.98. The read deck took 59 minutes on a loaded
machine, against the lane bench's limit of 75.

So the lane now runs at ``trtol=3``, which still passes the check at 1.19 %. Hand runs of the first
25 ns of the tt read deck, each on one core of the loaded machine on 2026-12-20, took 118 s of
analysis at the default, 143 s at ``trtol=3`` and 168 s at ``trtol=2`` (1472, 1713 and 1905
accepted time points).

A looser ``trtol=4`` was tried for the lane's cost on 2026-12-20. The check on the real channel
gave 1.18, 1.55 and 1.91 % at ``trtol`` 3, 4 and 5, and the channel alone took 28.7 CPU seconds
for 400 ns at 4 against 31.4 at 3 (``channel_check --cost``). But at 4 the unit test
``channel_impedance_caught``, whose 80 ohm mutant reflects at both 40 ohm ends, failed the pulse
check as well as the impedance check it is meant to fail (2.43 % against 2 %). A step control
that loses accuracy on a reflecting line is not one to run the lane's mismatched pads and
terminations with, so the lane stays at ``trtol=3``. ``gear`` integration was worse again on
cost and error (2.07 % and 42.5 CPU seconds at ``trtol=3``).

On 2026-12-21 we tried a shorter largest step at ngspice's default ``trtol`` instead. The check
on the real channel and on the 80 ohm mutant of ``channel_impedance_caught``, with the channel's
cost for 400 ns (``channel_check`` and ``channel_check --cost``, one ngspice thread each):

====================  ===============  ================  ==============
largest step, trtol   pulse error, %   80 ohm mutant, %  400 ns, CPU s
====================  ===============  ================  ==============
20 ps, 3              1.18             1.81              32.1
20 ps, 7              2.24             3.58              23.8
15 ps, 5              1.39             2.25              26.4
14 ps, 7              1.31             2.10              23.4
12 ps, 7              1.00             1.68              23.7
10 ps, 7              0.71             1.19              26.4
====================  ===============  ================  ==============

At 12 ps and ``trtol=7`` both the channel and the reflecting mutant come closer to their S21
than at 20 ps and ``trtol=3``, for a quarter less time. On the first 90 ns of the tt read deck
of the CI run at d61bf48 (three at once, one thread each, 2026-12-21) the analysis took 752 s
against 801 s at 20 ps and ``trtol=3``, with 7887 accepted and 562 rejected time points against
7274 and 2056, and every crossing of DQ, the CTLE's differential output, the samplers' clocks
and deser4's word clocks fell within 2.4 ps of the ``trtol=3`` run. At 10 ps it took 813 s. The
lane and the check now run at a 12 ps largest step with ``trtol=7``.
