Lane: a read stream one sample off passed the compare
=====================================================

The read compare aligned each sampler's stream with the sent bits on its own, over latencies of
-40 to 40 bits, and kept the latency with the fewest errors. An extra falling edge in the
preamble, which a DQS receiver left high at power-up or after a write would give, puts the fall
sampler and its deser4 one bit ahead of the rise side. The search then found the fall stream one
sample earlier and reported no error, so the lane could not show that the receiver's reset works.

Cause: the latency was searched, where the timing plan fixes it.

Fix: both latencies now come from the plan and are required exactly. The sampler's clock edge k,
counted from the first after the deser4 release, comes from strobe slot 2k - 4 on the rise side
(the DRAM's strobe toggles for 4 slots ahead of bit 0, high in the first) and one slot later on
the fall side, and it decides bit slot + n, where n is the whole UIs by which the sampler clock
lags DQ at the sampler input. deser4 takes at edge k the decision of edge k - 1, and the first
wclk rise reads its reset word. The first bit that the lane collects from the rise side is
therefore bit n - 14, and the fall stream sits exactly one sample after it. Every bit of the
compared window that is elsewhere, or that the stream never reaches, is an error. The eye at the
sampler input takes each bit at the clock edge that the same plan gives it.

n is an input of the plan (``strobe_whole_ui``). It was first taken from a file of lane codes, and
now comes from the model's characterisation of the two paths at the trained DQS delay and Vref
codes (model document, "Lane run"). The lane prints the lag that it measures on its own
waveforms beside it, and fails when the two lie in different whole UIs.

In a development run at tt on 2026-12-20 (waveforms kept, judged again with ``--judge-only``),
n = 2 gave no error in 288 read bits, and the measured lag was 2.598 UI. Judged with n = 1 and
n = 3, the same waveforms gave 140 and 141 errors. The ``make lane`` run at tt on the same day
measured 2.594 UI and had no read error. The unit cases ``link.*`` cover a known shift,
the fall stream one sample ahead and both samplers on the same bits.
