AF-CTLE offset over corners and temperature
===========================================

On DQ the loop applies its tap around its own threshold, so the decision
offset, of either sign and mean included, must stay under the DQ-mode VOS at
vs = 1. The offset rows ctle_offset_3sigma and ctle_offset_dq_3sigma now
take 20 mismatch samples at ss and ff, each at -40 and 105 C, and judge 3
sigma about the mean against both limits. Their limit is the smallest
vos_dfe_mv that afctle_tran reads at those four points on the committed
cell, 38.65 mV at ss and -40 C, taken down to 38.6 mV. The own rows
ctle_vos_dfe_ends, ctle_vos_dfe_cold and ctle_vos_dfe_hot hold that VOS at
38.6 mV or more at the same four points.

The rows used to run at tt only, with a limit of 44 mV taken from the
hold-sign VOS at ss and 105 C. At the other temperature ends the old cell
missed the budget (run before_off_mc below): at ss and -40 C 3 sigma about
the mean reached +43.1 mV, and at ff and 105 C -42.4 mV, against a DQ-mode VOS
of 40.65 mV at ss and -40 C. The systematic part of the decision offset fell
by 8 to 10 mV from -40 to 105 C, because c sat at the balance of a
single-ended mirror while Xqb's trip moved with temperature (see "AF-CTLE
offset budget").

What changed
------------

The comparator now works into diode loads and makes c with two mirrors (see
"AF-CTLE loop comparator"). In hand DC runs of the comparator, c's balance
lies within 0.07 V of Xqb's trip at every corner and temperature, and the
systematic offset of the cell stays within -4.9 to +5.7 mV (``signoff sim``
of ctle_offset at tt, ss and ff, -40, 27 and 105 C, no samples, run
final_off_nom). It still rises with temperature, by 7 to 11 mV from -40 to
105 C, because Xqb's trip rises by about 0.1 V over the range while c's
balance rises by 0.02 V. An NMOS mirror at L 0.5 held that drift to about
1.5 mV, but it slowed the DQ loop to min_ui 0.778 at ss and 105 C, so the
mirror stays at L 0.35. Sigma fell from 11.4 to 12.6 mV to 10.0 to 11.1 mV.

The decision's sigma is mostly the CTLE's own, 8.9 to 10.0 mV at the output
zero (ctle_offset_mv in the same runs), and the pair (7.4 mV sigma) was not
grown, because the outputs are the peaking node and fbdelay has 0.08 UI left
at ss.

Results
-------

3 sigma about the mean of offset_mv, the mean and sigma, from ``signoff sim
signoff/orgalow.toml ctle_offset --corner ss,ff --at temp=-40,105 --samples
20``, 2026-12-21, on the cell before the change (run before_off_mc) and on the
committed cell (run final). offset_dq_mv agrees within 0.6 mV. All figures are
in mV.

=======  =====  ==============  ==============  ===========  ===========
Corner   Temp   before          after           before       after
                (low, high)     (low, high)     mean, sigma  mean, sigma
=======  =====  ==============  ==============  ===========  ===========
ss       -40 C  -25.2, +43.1    -32.6, +28.7    8.9, 11.4    -1.9, 10.2
ss       105 C  -34.7, +38.3    -28.4, +36.9    1.8, 12.2    4.3, 10.9
ff       -40 C  -28.3, +40.3    -36.2, +24.0    6.0, 11.4    -6.1, 10.0
ff       105 C  -42.4, +33.3    -29.7, +36.8    -4.5, 12.6   3.6, 11.1
=======  =====  ==============  ==============  ===========  ===========

vos_dfe_mv from ``signoff sim signoff/orgalow.toml ctle_tran --corner tt,ss,ff
--at temp=-40,105``, 2026-12-21, before (run before_tran_temps) and after (run
final):

=======  =====  ======  =====
Corner   Temp   before  after
=======  =====  ======  =====
tt       -40 C  42.80   41.59
tt       105 C  45.65   44.26
ss       -40 C  40.65   38.65
ss       105 C  43.40   40.88
ff       -40 C  50.46   46.34
ff       105 C  49.80   49.98
=======  =====  ======  =====

The offset currents did not change, but the hold-sign codes read 2 to 3 %
lower at ss and 105 C (vos3 from 256.7 to 249.2 mV) and 6 to 17 % lower at ff
and -40 C, and vos_dfe_mv up to 8 % lower. The figures are read on the
edges of y, so the comparator's response is part of them, and we did not
isolate the cause further. The worst offset figure, 36.9 mV at ss and 105 C,
is 1.7 mV inside the limit.

A VOS ramp in the offset bench
------------------------------

The VOS row would have cost less in the offset bench, which the offset rows
run 80 times anyway, than four more runs of afctle_tran. A first try added a
DQ-mode ramp at 17 mV/ns to benches/afctle_offset.sp, against an afen-low
ramp at the same slope. It read 27.5 mV at ss and 105 C where afctle_tran
reads 40.9 mV. On so slow a ramp the DFE loop settles with q and qb part-way,
so y first rises at about half the VOS, and the reading depends on the slope.
The row stays on afctle_tran, whose 50 mV/ns ramps define vos_dfe_mv, and the
offset bench is unchanged.
