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

The lane deck and the check now share one set of transient settings (``lane_transient`` in
src/common/ngspice.hpp: 10 ps print step, 20 ps largest step, ``trtol=3``), and the check compares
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
