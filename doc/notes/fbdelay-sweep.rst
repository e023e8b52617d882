fbdelay: every fd code on both edges
====================================

The fbdelay bench measures the DQ feedback delay from the output crossing that
an input step causes to the middle of the offset step that follows it at the
output. Every AF-CTLE in it has its own channel line from its own DRAM output
stage, its own pad and ODT, and two samplers on its outputs. The offset step is
the difference between an afen-high output and the output of an afen-low
AF-CTLE that sees the same input.

Two groups run side by side in one transient:

.. list-table::
   :header-rows: 1

   * - Group
     - AF-CTLEs
     - Input
     - Figures
   * - clocked
     - fd = 0, fd = 31, afen low; samplers at 800 MHz, reset released at 1 ns
     - one rise at 2 ns and one fall at 7 ns, levels 50 ps before each edge
     - min_ui, max_ui, rise0_ui to fall31_ui, step_mv
   * - sweep
     - eight afen high, one afen low; sampler clocks held low
     - a rise and a fall in each of five slots, levels 575 ps after each edge
     - step_min_ps, rise_fall_max_ps, the per-code table

In slot j the sweep's AF-CTLE k runs fd = 6j + k, so the slots cover codes 0 to
7, 6 to 13, 12 to 19, 18 to 25 and 24 to 31, and every pair of neighbouring
codes meets the same input in the same slot. step_min_ps is the smallest
difference between neighbouring codes of a slot, taken on the rising and the
falling decisions apart, and rise_fall_max_ps the largest difference between the
two edges of one code. The DRAM legs come from an operating point of one leg of
each kind at the corner (48 ohm at VDDQ/6, VOH = VDDQ/3), set by alterparam
before the transient. fbdelay_codes.txt in the run folder holds the table.

The clocked group keeps the timing of the earlier two-code deck, so min_ui and
max_ui keep their meaning. On the earlier cell it gives 0.6479 and 2.6089 UI at
ss and 105 C (signoff sim, 2026-12-21), against 0.6413 and 2.6071 UI from the
two-code deck with its 5 ps largest time step and 0.6459 and 2.6090 UI from the
same deck with the 20 ps step used here (hand runs). At ss and -40 C the legs
found at the corner (19 and 53, against 30 and 61 picked from VDD before) move
min_ui from 0.596 to 0.604 UI.

A run at ss took 228 CPU seconds with the machine nearly to itself (a hand run
of the deck) and 268 seconds a run with two side by side (signoff sim at ss,
2026-12-21), against about 60 for the two-code deck, so the nine runs of CI take
35 to 40 CPU minutes. The deck holds 12 AF-CTLEs for 22.7 ns, three of them for
the clocked group.

What did not work
-----------------

Each of these was a hand run of the deck on the AF-CTLE of the time, at ss
(2026-12-21) unless another corner is named.

- A sweep of four AF-CTLEs with the samplers clocked. A sampler that evaluates
  near the middle of an offset step moves it by up to 40 ps, and the phase of
  the kick against the step changes from code to code: at -40 C the step from
  fd = 9 to fd = 10 read 75 ps with the clocks running and 42 ps with them held.
  The sweep holds its samplers in their reset state, where they still load the
  outputs. The clocked group keeps them running for min_ui and max_ui.
- Slots that did not overlap. The input of each slot follows a different
  history through the line, which moved the steps across slot boundaries by up
  to 35 ps: with the clocks held, fd = 19 to fd = 20 read 0.8 ps at -40 C
  against about 37 ps inside a slot. The slots now overlap by two codes.
- A clocked slot ahead of the sweep, starting at 0.75 ns with 3.125 ns between
  edges and no reset. It moved the falling delay at fd = 0 by 38 ps at tt
  against the two-code deck (0.5856 against 0.5475 UI), so the clocked group
  now runs beside the sweep with the earlier timing.
- Stopping the sampler clocks with behavioural sources. Each time point took
  ten Newton iterations instead of four, and a run took 600 CPU seconds. The
  clocks are piecewise-linear sources that end low.
- Saving every node. The measures in the control section took about a minute
  with every node of the lines and AF-CTLEs in the plot. Only the outputs are
  saved.
