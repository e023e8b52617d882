Model: failures met while bringing up training in the logic
============================================================

**Every DQ flagged on the first run.** The first training run on the model (orgalow_model
--judge-only on the kept tt characterisation of 2026-12-20) flagged all eight DQ, and almost no
point of the first DQS-delay sweep passed on any DQ. A controller read at fixed codes
showed why. The first read came back right, but every later one held a single byte, shifted by
eight bits. A burst gives each sampler 11 strobe edges, which leaves deser4's wclk high. The
cell's Johnson counter clears when rstb falls, so wclk drops, but the read path only cleared its
edge count and sent no wclk event. wclk then stayed high into the next burst, des8to16 lost the
rising edge that it skips, and the collect fell back to its lone byte. The read path now sends
wclk low on every DQ that has it high when rstb falls. The unit case
``model.deser_wclk_falls_on_reset`` holds it. After the fix, three reads at codes taken from the
margin scan matched PRBS7 at latency 4 on all eight DQ, and training ended with no flag.

**Training cost.** The first training run that passed took 85 CPU s for 23 400 reads at tt.
Two thirds of it went into adding each edge's 8 ns response to its ring buffer, interpolating the
1 ps grid at every sample and taking a modulo for every ring slot. Each response is now also kept
on the sample grid for 256 phases of an edge between two samples, filled when first needed, and
the ring index wraps by comparison. The edge's phase is rounded to 1/256 of a sample (under
0.08 ps), far inside the 1 ps grid of the responses. A run now takes 30 CPU s at tt (signoff sim of
the model bench at tt, 2026-12-20: 29.7, 24.3 and 30.8 CPU s for the three trainings).

**Strobe edge with no zero crossing at ff.** The first model bench run at ff (signoff sim,
2026-12-20) trained all three times without a flag and then stopped in the 1.866 Gb/s figure
traffic: "a strobe edge without a crossing in the last two UI". The figure traffic puts a read
every 40 UI, which at 1.866 Gb/s leaves 9 ns between the end of one burst and the next
preamble. The release of DQS_c left the pair at +6.03 mV, just outside the idle band of 6.0 mV
(5 % of the 120 mV hold offset at ff), so the first preamble edge never crossed zero and the
walk back found no idle sample. Such an edge is now timed from where it leaves its own idle
level, the lowest difference in the last two UI, plus the same band. On the kept ff run the
edge then falls 0.417 ns after the DRAM's preamble edge against 0.411 ns in the first burst,
which starts from 0 V. The unit case ``model.strobe_edge_from_an_idle_off_zero`` holds it.
Training never met the case, because the logic's reads are 175 ns apart.

**Bathtub phase off by the aperture.** The first bathtub drawn from trained codes (tt, 2026-12-20)
had its 1e-12 eye from -335 to +70 ps of the sampling instant, though training had centred DQ0
on the middle of its scan run. The sampler's view is the output averaged over the aperture,
stored at the time of the clock crossing that takes it, and the bathtub's bits were placed one
aperture middle (122 ps at tt) after that crossing, so the aperture was counted twice. The
width does not depend on the reference, so the figures moved by at most 0.001 UI on single DQ,
and the worst and DQ0 figures did not move. The bits now sit at their clock crossings, and the
middle of each 1e-12 eye is printed. At tt it lies within 15 ps of the crossing on every DQ
(orgalow_model --judge-only on the kept tt run of 2026-12-20).
