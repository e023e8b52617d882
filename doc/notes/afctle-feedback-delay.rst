AF-CTLE feedback delay
======================

The feedback delay rows need at most 0.8 UI at fd = 0 at ss and at least 1.2
UI at fd = 31 at ff. Three cuts missed before both held. The figures are from
``signoff sim`` of the fbdelay bench on the schematic unless a hand run is
named.

The earliest cut drove a separate capacitor-loaded inverter from the latch
through a TG sign mux, gated it with afen in a NOR, and injected the offset
current into the stage-1 outputs ahead of the transimpedance stage. A hand run
at tt put its loop at 710 ps, more than 1.1 UI.

The first cut that went through the bench put the capacitors straight on the
latch outputs, so the latch itself is the delay stage, and moved pol and afen
into static steering of the offset tail. It still injected at the stage-1
outputs and gave min_ui 0.93 (tt), 1.10 (ss) and 0.79 (ff), with max_ui 1.16
at ff. A hand run showed the injected current taking about 170 ps at tt to
half its step at the output, because it had to pass the transimpedance stage.

The second cut sinks the offset current from outp or outn directly, which
halves its step in about 60 ps, and gave min_ui 0.95 at ss and max_ui 1.12 at
ff. The falling input edge was about 0.15 UI slower than the rising one,
because the clear side of the latch waited one inverter longer than the set
side.

The third cut rebuilt the latch as an OAI21 against a NAND, driven by the
comparator output and one inverter, so both edges take two gates. Single NMOS
capacitor switches halved the parasitic load at fd = 0, and the unit capacitor
grew to 9.7 fF. The comparator pair and the latch pull-downs use
nfet_01v8_lvt, the only lvt devices in the cell. It gave min_ui 0.794 at ss
and max_ui 1.25 at ff, inside the limits by 4 ps at ss.

The margin came with the CTLE changes for the sampler load (see that note),
which sped up the output node. With the bias from bias_gen and the latch clear
of the later fix, min_ui is now 0.749 (ss), 0.698 (tt) and 0.587 (ff), and
max_ui 2.18 (ss), 1.74 (tt) and 1.32 (ff).

Through the line and at both temperature ends
---------------------------------------------

The bench drove an ideal 50 ps step onto the pad, and it ran only at each
corner's own temperature. It now drives the step from the lane's DRAM-side
output stage (legs of the corner, gates switched by 50 ps edges behind 50
ohm) through the DQ line of the channel, one line for each AF-CTLE, and an
own row runs it at -40 and 105 C at every corner. On the cell of the first
lane that gave min_ui 0.883 at ss and -40 C and 0.877 at ss and 105 C, against
0.8. The slow edge was the falling one, and a probe of the latch showed where
the time went at ss and -40 C: 188 ps from the output crossing to the
comparator's decision, 182 ps more until qb rose through the NAND3, 71 ps to
q, and 120 ps for the output to reach the middle of its step.

The constant-gm bias explains the cold end. The comparator tail fell from 150
to about 105 uA at ss and -40 C, so the comparator and the latch slowed
together. The comparator tail now comes from the offset reference (see
"AF-CTLE offset current over temperature"), which holds over temperature.

Four cuts followed, each run with ``signoff sim`` of fbdelay at ss with
``--at temp=-40,105`` (and ff for max_ui), 2026-12-20:

1. Two mirror comparators with their diodes on opposite sides, for a
   differential output, each at 90 uA with half of the old pair, into the same
   latch: min_ui 0.892 (-40 C) and 0.953 (105 C). Each comparator had half the
   current of the old one, and the fast edge of cn came 240 ps after the
   crossing at ss and 105 C.
2. One comparator at 150 uA from the reference, the SR latch replaced by
   inverters (qb one inverter from c, q one more) with the fd capacitors on q
   and qb: min_ui 0.712 and 0.791 at ss, but max_ui only 0.895 at ff and
   -40 C. An NMOS capacitor switch stops passing near VDD - Vt, so on one edge
   the capacitor hardly counts. Transmission gates and twice the capacitance
   gave max_ui 1.01 to 1.13 at ff, with rise and fall far apart.
3. The comparator at 200 uA with an lvt pair, q from its own light inverter so
   both q and qb are one drive stage from c, and 37 fF units on q and qb:
   min_ui 0.629 and 0.656 at ss, but max_ui 0.84 to 0.95 at ff. With both
   gates of the pair slow, its tail node collapses while both sit near
   mid-rail, so the offset passes zero early and the capacitors buy little.
4. The direct DFE pair stays on q and qb with no capacitor, and a second DFE
   pair is fed through a weak gate that charges the fd capacitors and two
   inverters that sharpen the edge. The
   tail goes to one pair or the other through static switches, fd = 0 taking
   the direct pair, so the loop still has no mux in it. This met both rows
   everywhere once the idle pair was held still (see "AF-CTLE idle offset
   pair"). With the weak gate an inverter from q, fd = 1 came to 1.14 to
   1.26 UI at ss and 105 C, against 0.64 UI at fd = 0, which left no code
   near 1 UI there. The weak gate is now a NOR from qb, one stage earlier,
   and fd = 1 gives 0.88 and 1.06 UI for the two edges (hand runs of the
   fbdelay deck, 2026-12-20).
5. The capacitors sat behind transmission gates on the weak gate's output.
   At ss, -40 C and 1.71 V the NMOS and the PMOS of a gate both stop
   conducting near mid-rail, so the output jumped across that band and fd =
   31 gave only 1.18 UI on the falling edge, below the row. The capacitors
   are now switched at their bottom plates by NMOS devices to VSS, which see
   their full gate drive, and the unit is 6 fF for steps of about 0.06 UI at
   ss.

The comparator has since moved to diode loads and two mirrors (see "AF-CTLE
loop comparator"), which costs the loop about 0.08 UI at ss. On that cell
fbdelay gives min_ui 0.723 at ss and 105 C and max_ui 1.400 at ff and -40 C
(``signoff sim``, run final, 2026-12-21).

The weak NOR and its single capacitor node have since given way to a ramp for
each decision edge (see "AF-CTLE feedback delay: a ramp for each decision
edge"), because the delay fell from fd = 3 to fd = 4 at ss and the two edges
were up to 0.93 UI apart. The fbdelay bench now measures every code on both
edges (see "fbdelay: every fd code on both edges").

Figures of the cell with the ramps and the mirror-loaded comparator, from ``signoff sim
signoff/orgalow.toml fbdelay`` at each corner with ``--at temp=-40,105`` (and 27 at tt),
2026-12-21:

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - min_ui (fd = 0)
     - max_ui (fd = 31)
     - step_mv
   * - tt, 27 C
     - 0.545
     - 2.020
     - 112.7
   * - tt, -40 C
     - 0.515
     - 1.934
     - 118.8
   * - tt, 105 C
     - 0.621
     - 2.078
     - 101.7
   * - ss, -40 C
     - 0.609
     - 2.957
     - 113.0
   * - ss, 105 C
     - 0.654
     - 3.124
     - 100.8
   * - ff, -40 C
     - 0.465
     - 1.313
     - 123.0
   * - ff, 105 C
     - 0.472
     - 1.422
     - 96.0

The DRAM legs now come from the corner itself, so away from each corner's own
temperature the input differs from the runs of 2026-12-20, which picked the
legs from VDD.
