Logic
=====

The logic is not written yet. This page holds the rules that it must follow at the boundary with
the transistor blocks, as they stand now, so that the RTL and its bench are written against them.
Timing is counted in strobe edges, as the cells count it.

Blocks at the boundary
----------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Timing seen by the logic
   * - txser
     - R0 is the first ck rising edge after rstb is released, which must happen while ck is low.
       wclk first rises after the ck falling edge at R0 + 4.5 tCK and takes word 0. Bit n of word
       k is launched by the ck edge at R0 + (7.5 + 4k + n/2) tCK, so a word leaves 3 tCK after
       it is taken. d0..d7 may change once wclk has fallen.
   * - deser4
     - Edge 0 is the first clk rising edge after rstb is released. The bit taken at edge k is the
       sampler's decision at edge k - 1. Word w holds the bits taken at edges 4w to 4w + 3 (q0 the
       earliest), is updated by edge 4w + 3 and holds until edge 4w + 7. wclk rises at edges
       4w + 1 and falls at edges 4w + 3, so des8to16 takes a word on wclk's rising edge.

Bursts and resets
-----------------

A read burst of 16 bits gives each sampler 11 strobe edges: 2 of the toggling preamble, 8 of data
and 1 of the postamble. wclk, which is divided from the strobe, gets at most three edges of one
polarity in that time and stops with the strobe. The rules below follow from it.

1. The read-side logic clocked by deser4's wclk (des8to16 and the write side of the read FIFO)
   is released from reset asynchronously in the idle before a read, while the strobe, and so
   wclk, is known to be stopped. A two-flop synchroniser on wclk would use two of the three
   edges and lose a byte.
2. deser4 and the half-word phase of des8to16 are reset in the idle before every read, once the
   previous read has been drained, and not only at the start of a write. Otherwise the
   divide-by-4 of a second read starts where the first one stopped (11 edges leave it at
   count 3), and word boundaries move against the data.
3. Once the strobe has stopped, the system clock collects what deser4 still holds: q0..q3 keep
   the last completed word, which no wclk edge will take, and the bits of an incomplete word
   stay in deser4's shift register. The reset before the next read must come after that. A
   check reads a single 16-bit burst after a write at the FIFO's system-side output and
   compares every bit, the last one included.
4. The write strobe is built from the same words as DQ: its 1010 pattern and the drivers' output
   enables pass through the same FIFO and ser16to8 timing as the data, and the dividers of both
   txser cells are released by one rstb. Bit 0 of a burst then meets the same strobe edge on
   every write, whatever the phase between the system clock and wclk. The strobe's words lead
   the data by one word, which gives the write preamble: the strobe's output enable comes
   4.5 UI ahead of bit 0 and lets 4 toggling edges through. A check sends writes at
   several phases and confirms the edge.

5. The DQS receiver's rstb is held low from the start of a write until the idle before the next
   read, so our own write strobe does not run the read samplers, and the clock of the write
   serialisers is gated off (ck low, ckb high) once a write has left them.

The lane already follows rules 1, 2, 4 and 5 at the level it has: its one read comes after a
reset of deser4 released in the idle, and both txser cells share ck and rstb, so the lane prints
the far-end strobe edge that last precedes the sampling point of bit 0 of the write (figure
write_bit0_edge, counted from 0 at the first edge). It compares the middle of each burst, so it
does not show rule 3.
