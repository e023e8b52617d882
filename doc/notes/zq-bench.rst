ZQ bench
========

The zq bench closes the logic's ZQ search on the transistor replicas of the architecture's ZQ
calibration and then measures a driver at the codes that the search found. It is the command
bench ``zq`` (build/cmake/bin/orgalow_zq, from src/zq) around the deck benches/zq/zq.sp, and the
rows zq_pulldown and zq_pulldown_mismatch read its ``pulldown_ohm``.

How it works
------------

One ngspice transient holds the whole loop. The first replica is an lvstl_drv with pull-down
units 0 and 1 enabled, din low and oe high, on a ZQ pad with its own pad_esd. The pin sees
1 nH and 0.5 pF of package and board, then the 240 ohm part to VDDQ. That part is off chip and
held to 1 %, so it is a plain bench resistor that does not follow the kit's resistor corners.
The second replica is two lvstl_drv cells on one internal node, one with pull-up units 0 and 1
driving high and one with pull-down units 0 and 1 driving low, because one cell never turns
both sides on at once. Every trim pin of every cell is on the logic's pd and pu lines, as on
the chip. A vref_dac at the logic's zq_vref code (42 from reset) is the reference of both
zq_cmp, which run on a 100 MHz clock with 150 ps edges through 50 ohm.

The logic is orgalow_top inside benches/zq/zq_bench.sv, Verilated by ngspice's vlnggen script at
build time and run through d_cosim. The comparator outputs reach it through adc_bridges at
VDD/2. Its pd, pu and zq_vref codes come back through dac_bridges with 100 ps edges and 200 ohm,
about a flop driving a long route, and d_cosim adds 300 ps of clock-to-output delay. The
wrapper stands in for the system bus. After reset it writes ZQ_SETTLE, ZQ_AGREE and
RESET_CYCLES (2 each), pulses start and then reads STATUS every cycle. The ZQ step has ended
once the step field reads 3 (training) or 4 (done), whether by the loop's done or by the
sequencer's time-out.

The driver is a fifth lvstl_drv cell with all five units on each side, on its own pad_esd, its
pad held at VDDQ/3 by a source behind a 0 V current sense. Its din stays low until 10 clock
cycles after the ZQ step has ended and then rises. The pull-down is read 20 ns before that
edge, as pad voltage over current, and the pull-up at the end of the run, with 2 VDDQ/3 across
it. The run stops at 1.1 us.

The command prints ``pd_code``, ``pu_code``, ``vref_code``, ``zq_fail``, ``zq_timeout``, the
replicas' final errors against Vref (``zq_pad_error_mv``, ``zq_node_error_mv``), the time at which
the ZQ step ended (``zq_end_us``), ``pulldown_ohm`` and ``pullup_ohm``. It exits with an error and
prints no impedance when ngspice fails or logs an error, when the ZQ step has not ended in time
for both readings, when zq_fail or zq_timeout is set, or when a figure is missing or not a
finite number. The verdict has its own unit test (tests/zq/judge_test.cpp).

A mismatch sample is one ngspice run, so the search and the driver see one set of device
draws, and the driver's units are drawn apart from the replicas' units.

Results
-------

signoff sim zq, 2026-12-20, on the schematic:

=======  =======  =======  ============  ==========  ===========  ===========
Corner   pd code  pu code  pull-down Ω   pull-up Ω   pad error    node error
=======  =======  =======  ============  ==========  ===========  ===========
tt       26       23       48.33         97.26       +2.25 mV     -1.49 mV
ss       56       52       48.09         96.81       +1.61 mV     -1.50 mV
ff       3        1        48.68         98.55       +3.92 mV     -3.27 mV
=======  =======  =======  ============  ==========  ===========  ===========

The ten mismatch samples at tt gave pull-downs from 47.60 to 48.81 ohm (sigma 0.43 ohm), pd codes
25 to 28 and pu codes 22 to 26. The pad errors spread from -1.4 to +4.0 mV and the node errors
from -3.5 to +1.1 mV, which is the comparators' offset on top of one trim step.

The search keeps a bit while the pad reads above Vref, so it ends on the strongest code that is
still too weak, and the pull-down comes out up to one step high. The pull-up search ends the
other way round. At ff the found codes are 3 and 1, so only a few codes of the trims' range
are left at that corner.

The trim range was widened later (design note "Little trim room at the ends of the driver
range"). signoff sim zq on 2026-12-21 then found pd 24, 49 and 5 and pu 23, 48 and 4 at tt, ss
and ff, with pull-downs of 48.18, 48.12 and 48.31 ohm, and the ten mismatch samples at tt gave
47.74 to 48.65 ohm.

Runs by hand
------------

``build/cmake/bin/orgalow_zq --work DIR`` runs at tt on the kit's ``.lib`` and the cells in cells/.
With ``--keep-defaults`` the wrapper leaves the ZQ registers at their reset values and the run
goes to 4.8 us. At tt that gave the same codes as the bench, pd 26 and pu 23, and 48.333 ohm
(2026-12-20, 12 min 59 s). ``--zq-ohm R`` puts another part on the pin. With 24 ohm the search
runs to pd 63, the loop raises zq_fail and the command exits with 1 and no impedance (design note
"ZQ bench: an open ZQ pin rang for the whole run").
