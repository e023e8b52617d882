Lane: the measured strobe lag fell one UI short on the stand-ins
================================================================

The lane now fails when the strobe lag that it measures on its read waveforms lies in another
whole UI than the plan's ``strobe_whole_ui``. The first stand-in run with that check
(``make lane-standin``, 2026-12-20) compared 448 bits with no error at a whole UI of 1, and
then failed, because it measured ``strobe_lag_ui = 0.548``.

Cause: the DQ path was timed from each crossing of Vref at the pad to the next zero crossing of
the sampler input. The stand-in AF-CTLE has almost no delay, and its DFE offset moves the
threshold towards the coming bit, so the input crossed zero before the pad crossed Vref on most
edges (at 56.584 ns against 56.674 ns on the first edge of the kept run). The pairing then took
the following bit's crossing, about one UI later, and the lag came out one UI short.

Fix: each pad crossing is paired with the input's next crossing in the same direction from a
quarter UI before it on. Judged again with ``--judge-only`` on the kept waveforms, the
stand-in lane gives 1.486 UI, inside its whole UI of 1.

The lag is now measured in src/measure/link (``strobe_lag``), which also picks the pad's falling
edges by their direction instead of taking every second edge, so an idle below the 50 mV band,
which makes the preamble's first rise an edge of its own, no longer shifts the pairing by one
edge. The unit cases ``link.strobe_lag_*`` hold a known answer, an input ahead of the pad, a
counted switch-on and a missing clock. Each of the two old pairings was put back by hand in a copy
on 2026-12-20: the case of the input ahead of the pad then failed ("no DQ crossing with its
input crossing"), and the case of the counted switch-on gave 2115 ps against 1490 ps.
