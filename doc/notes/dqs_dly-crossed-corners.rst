Crossed corners of the delay line
=================================

The locked corners take ss only hot at the low supplies and ff only cold at the
high ones, with res and cap following the process. We ran the dqsdelay bench
once, outside CI, at the crossings as well (signoff sim, 2026-12-20). The
temperatures came from ``--at temp=...`` on the locked corners, and the supply
and res and cap crossings from a temporary configuration under build/ that
added its own corners (VDDQ at 1.14 V with the 1.71 V supply). The ss and ff
rows are the locked corners' own runs.

==========  ====================================  =============  =============  ========  ===========  ==================  =========
Run         Conditions                            step_max (ps)  step_min (ps)  range_ui  delay0 (ps)  rise_fall_max (ps)  ivdd (uA)
==========  ====================================  =============  =============  ========  ===========  ==================  =========
ss          ss, 1.71 V, 105 °C, res and cap high  15.3           12.2           2.71      1659         5.2                 1149
ss cold     ss, 1.71 V, -40 °C, res and cap high  15.2           13.2           2.86      1626         10.7                1119
ss rc low   ss, 1.71 V, 105 °C, res and cap low   15.3           12.2           2.71      1659         5.2                 1149
ff          ff, 1.89 V, -40 °C, res and cap low   10.6           8.1            1.80      1020         7.8                 1288
ff hot      ff, 1.89 V, 105 °C, res and cap low   10.8           8.0            1.78      1104         7.2                 1345
ff hot low  ff, 1.71 V, 105 °C, res and cap low   12.0           9.2            2.02      1275         6.0                 1197
ff rc high  ff, 1.89 V, -40 °C, res and cap high  10.6           8.1            1.80      1020         7.8                 1288
==========  ====================================  =============  =============  ========  ===========  ==================  =========

Every run meets the three rows, with 39 % margin or more on the step and 1.78
UI or more at ff, so nothing was mended and no row was added. Two results
differ from what the locked corners suggest. The shortest range comes at ff and
105 °C (1.782 UI against 1.795 UI cold), and ss is longer at -40 °C than at
105 °C, so at both process corners the range grows towards cold. The res and cap crossings give exactly the locked corners'
figures, since neither dqs_dly nor the bench's samplers contain a kit resistor
or MIM capacitor any more. The largest rise and fall difference, 10.7 ps, comes
at ss and -40 °C.
