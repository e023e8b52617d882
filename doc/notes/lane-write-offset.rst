Lane: the write compare searched its sampling point on every run
================================================================

The far end sampled DQ at each strobe crossing plus an offset, searched the offset from -1 to
+1 UI in 5 ps steps and, at each offset, the latency, and kept the middle of the longest run of
offsets with no error against an exact VDDQ/6 threshold. The figure was a best case found afresh
on every run, with no margin: the same waveforms gave a write eye of 0.664 UI with 10 mV of
margin, 0.376 UI with 50 mV, and none with 100 mV.

Fix: the write burst is now 208 bits. Bits 8 to 39 train the offset once, and bits 40 to 199 are
compared at it. Training steps the offset from 0 to 1 UI after each bit's strobe edge in 2.5 ps
steps and takes the middle of the widest run in which every training bit lies at least 10 mV on
its own side of VDDQ/6. Bit j must be at far-end strobe edge 4 + j, the edges that the write
preamble makes ahead of bit 0, so write_bit0_edge is required rather than found, and a slipped
burst fails its training. The compared bits are counted at the trained offset with the same
10 mV, and the printed write eye is that of the compared bits at that offset.

Our strobe leaves its txser on DQ's bit boundaries, so the far-end eye centres about half a UI
after a crossing and the 0 to 1 UI window holds it whole.

In a development run at tt on 2026-12-20, training passed over 420 ps and put the offset at
332.5 ps. The 160 compared bits had no error, and their eye was 0.617 UI with margins of 0.314
and 0.303 UI. The ``make lane`` run at tt on the same day, with ``trtol=2``, trained to the same
offset and gave 0.621 UI with margins of 0.315 and 0.306 UI.
