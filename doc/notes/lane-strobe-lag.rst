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
