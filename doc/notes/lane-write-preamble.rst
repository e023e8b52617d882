Lane: write preamble lost when the burst started with the first word
=====================================================================

To shorten the lane, the write burst was moved to the first word that txser takes after its
release, instead of the third. In the stand-in lane at tt (a run of 2026-12-20) the far-end strobe then sat low for
2.8 ns after its output enable and began to toggle only with bit 0: the strobe's txser, fed
1010 from its release, sends its first word at the same time as the DQ txser, so there was no
preamble, and the far end's first strobe edge carried bit 0 (write_bit0_edge 1 instead of 4).

Fix: the burst starts one word after the release, so the strobe toggles for 8 UI before bit 0
and its output enable, 4.5 UI ahead of bit 0, lets 4 preamble edges through. For the logic
this means that the strobe's words must lead the data by one word, which the rule that sends
the strobe pattern through the same FIFO and ser16to8 timing as DQ has to provide.
