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

The CI run at 883a633 (2026-12-21)
-----------------------------------

In that run the bench gave no figures at ss, at 27 and at 105 C: its check that the eight
offset steps of a slot agree within a quarter stopped it ("slot 0, offset steps below 0.75 of
119.118 mV"). The steps were settled; they differ because the offset keeps drifting after a
step, by some 25 % over the 0.6 ns by which the slowest code of a slot samples closer to its own
step than the fastest (slot 0 at ss: 88 mV at fd = 0, 119 mV at fd = 7; ``signoff sim`` of the
bench at ss, run folder /work/runs/fb-ss, not kept). The check now asks what it was meant to
ask: that each level sample is settled, moving by less than a tenth of the smaller step over
the 100 ps around it. A sample inside a step moves by most of the step.

The same run showed fd = 6 in slot 0 with rising and falling delays 66.1 ps apart (980 and 914
ps), against 35.6 ps for fd = 6 one slot later (949 and 913 ps), so fb_delay_rise_fall missed at
ss by the first slot alone. Slot 0's rise was the only edge of the sweep that came straight from
the operating point's long low. A deck of that slice alone (hand run at ss, 2026-12-21, folder
/work/runs/fd-hist) put 9 ps of it in the loop comparator (the output crossing to the ramp's
start, 288 against 279 ps) and none in the ramp (trip 310 against 311 ps, qd 512 against 515
ps); the rest lies in the level before the offset step, which had settled further than after a
slot, so the middle of the step came later. The sweep's input now rises at 0.1 ns and falls one slot
later, a slot before slot 0, so that every measured edge follows a slot of the other level, as
in a burst. The first rising decision of a read after a long idle is
that much later on this cell; the model's offset step tail (design review T10) is where it
belongs.

With both changes (``signoff sim signoff/orgalow.toml fbdelay --corner tt,ss,ff``, 2026-12-21,
run folder /work/runs/fbop-all, not kept) every fd row is met at every corner and both
temperature ends:

=========  =========  =========  ===========  ============  ===============
corner     fd 0, ps   fd 1, ps   fd 31, ps    least step    largest
           rise/fall  rise/fall  rise/fall    ps (codes)    rise - fall, ps
=========  =========  =========  ===========  ============  ===============
tt, 27 C   289 / 303  551 / 527  1255 / 1237  19.8 (21-22)  24.3 (fd 2)
tt, -40 C  275 / 298  520 / 510  1203 / 1198  19.7 (21-22)  -23.7 (fd 0)
tt, 105 C  309 / 309  589 / 546  1300 / 1264  19.2 (21-22)  43.1 (fd 2)
ss, 105 C  375 / 379  747 / 700  1952 / 1918  31.6 (21-22)  50.2 (fd 4)
ss, -40 C  337 / 381  668 / 666  1840 / 1854  34.1 (21-22)  -43.5 (fd 0)
ff, -40 C  222 / 222  406 / 391  813 / 794    11.5 (21-22)  18.7 (fd 29)
ff, 105 C  256 / 248  474 / 429  891 / 850    11.5 (21-22)  45.9 (fd 12)
=========  =========  =========  ===========  ============  ===============

ss runs at 105 C and ff at -40 C, so each row's cold partner runs tt and ss at -40 C and its hot
partner tt and ff at 105 C, and the seven runs cover both ends at every corner. Before, a row at
both temperature ends ran ss at 105 C and ff at -40 C a second time, nine runs in all. fb_delay_min is 0.7228 UI at ss (limit at most 0.8) and fb_delay_max 1.3123 UI at ff (at
least 1.2). Those two rows judge only the ends of the range. Between fd = 0, the direct pair,
and fd = 1 the ramp's own start adds a jump: at ss and 105 C fd = 0 gives 0.60 and 0.61 UI in the
sweep and fd = 1 gives 1.20 and 1.12 UI, so nothing from 0.8 to 1.12 UI can be set there, where
the specification asks for a delay programmable over 0.8 to 1.2 UI. At tt fd = 1 is 0.85 to 0.88
UI and at ff 0.63 to 0.65 UI. This stands in signoff/pending as fd-range.

In the CI run at f405b92 (2026-12-21) signoff noted that the operating point of the run at ss
and -40 C converged only by ngspice's transient fallback, after gmin and source stepping failed.
The sweep's input then rested high from the operating point and fell at 0.75 ns. That run gave
a least step of 5.7 ps (fd 18 to 19) and a largest rise-fall difference of -54.8 ps there. With
the input low at the operating point, rising at 0.1 ns and falling a slot later, the operating
point converges at every corner, and at ss and -40 C the least step is 34.1 ps and the largest
difference -43.5 ps (run folder /work/runs/fbop-all above). The slot 0 of the sweep still reads
the rising delay about 11 ps later than the slot after it at fd 6 and ss (961 against 949 ps),
so the rising delays of fd 1 to 5 at ss, which only slot 0 measures, carry a little of the
history of the start.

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
