Lane: the strobe edge of bit 0 changed with a small clock delay
===============================================================

The lane prints write_bit0_edge, the far-end strobe edge that carries bit 0 of the write.
In stand-in lane runs at tt on 2026-12-20 it read 4, then 5 after the bench clock gained a
gate stage of some 20 ps, with no other change to the write.

Cause: the strobe comes from a second txser on the same clock, so its edges are aligned with
DQ's bit boundaries, and the far end's best sampling offset lies near half a UI either before
or after an edge. The figure was the latency of the best offset in a search over -1 to +1 UI,
so the same sampling point could be counted from the edge before it or the edge after it.

Fix: write_bit0_edge is now the edge that last precedes bit 0's sampling point (the latency
plus the whole UIs of a negative offset), and the lane prints the offset too
(write_offset_ps). It then read 4 in the stand-in run and at tt, ss and ff in the CI run of
2026-12-20 at commit 4f86345.

The offset search has since gone. Bit 0 is now required at edge 4 and the offset is trained
once within the UI after it (design note "Lane: the write compare searched its sampling point on
every run").
