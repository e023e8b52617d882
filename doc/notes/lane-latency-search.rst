Lane: read compare failed for a latency search that was too narrow
===================================================================

After the bench's DRAM side was changed, the stand-in lane at tt
(``make lane-standin``, runs of 2026-12-20) stopped with "both samplers line up with the same bits":
the fall sampler matched with 0 errors at a latency of -12 bits, the edge of the
searched range of -12 to 12, and the rise sampler, whose latency was one bit
further, matched nowhere (68 errors in 144). The same result came at DQS delay
codes 10 to 55, so the data were right and the search was wrong: the words read
before the first data bit (the reset word and the preamble samples) already
take 12 to 13 bits of latency.

Fix: the lane searches latencies of -40 to 40 bits on both bursts, well inside
PRBS7's period of 127. The stand-in lane then compared 448 bits with 0 errors
at codes 25, 40 and 55.

The search has since been replaced by the latency that the timing plan gives (design note
"Lane: a read stream one sample off passed the compare").
