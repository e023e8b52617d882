VOS measured on the edges of y
==============================

ctle_tran took VOS from the moments when the output difference crossed zero
on a slow ramp of the pad. Its ramp reached only about 146 mV from Vref, so
at vs = 3 the output never held a crossing of its own. At ss it still printed
vos3_mv = 24.8 from two brief crossings of the output, while y never toggled.
The link model takes the size and sign of VOS from this bench, so a figure
without a decision behind it is worse than none.

The bench now takes each threshold from an edge of y, the decision itself. The
pad ramps at 50 mV/ns from Vref - 200 mV to Vref + 200 mV and back for vs = 0,
1 and 2, and from -400 mV to +400 mV for vs = 3, because the DQS code now sits
near 290 mV. A fifth ramp at vs = 1 runs in DQ mode, where y first rises at
-VOS, and gives vos_dfe_mv, positive for the DFE sign. Each edge is searched
only within its own ramp. A ramp on which y does not toggle leaves its VOS
figure at -1000 mV and adds to vos_failures, which must be 0.

The afen-low receiver beside the DUT sees the same ramps, and its own edges
are subtracted, so the ramp's lag through the CTLE and the comparator drops
out. At tt the figures moved by less than 0.1 mV when the largest time step
went from 5 ps to 10 ps (hand runs of the bench, 2026-12-20), so the bench now
runs at 10 ps.

Figures from ``signoff sim signoff/orgalow.toml ctle_tran --corner C
--samples 0``, 2026-12-20, with the cell of that day. Every ctle_vos row is
met at all three corners. With the diode-loaded comparator every code reads 1
to 17 % lower (vos0 at ff the most, 25.9 to 21.5 mV), and every row is still met (see "AF-CTLE offset over corners and
temperature").

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss
     - ff
   * - vos0_mv
     - 25.3
     - 24.1
     - 25.9
   * - vos1_mv
     - 46.1
     - 44.1
     - 47.5
   * - vos2_mv
     - 73.5
     - 71.8
     - 75.1
   * - vos3_mv
     - 274.5
     - 256.7
     - 284.2
   * - vos_dfe_mv
     - 43.7
     - 43.4
     - 50.5
   * - vos_failures
     - 0
     - 0
     - 0
