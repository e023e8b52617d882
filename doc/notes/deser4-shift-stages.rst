deser4: the last bits of a burst stayed inside the cell
=======================================================

A 16-bit read gives each sampler 11 strobe edges, so deser4 loads words on edges 3 and 7 and
the decisions of edges 7 to 9 are still in its shift stages when the strobe stops. The landed
cell had no port on those stages, and only 11 or 12 bits of each burst reached ``rd_data``
(the logic's smoke test, 2026-12-20). No reset timing in the logic could change this, because
deser4 has to be released in the idle before the read.

deser4 now brings out its shift stages on p0..p2 (p0 the newest bit) and its first counter
stage on ``phase``. Each output has a two-stage buffer whose small first inverter sits on the
stage's driven output, never on the storage node. The shift stages alone were not enough,
because the logic also has to know how many of their bits are new. wclk only tells 0 or 1 new
bits from 2 or 3, and a wrong guess repeats the previous bit. With ``phase`` and wclk the count
of edges modulo 4 is exact, so the collect in des8to16 marks exactly the bits that deser4 took.

The deser4 bench now stops its strobe after edge 82 (83 edges, 3 more than a multiple of four,
as a burst has) and checks every output 39 ns after the last edge with the clock held high and
again 39 ns after it fell. It also checks p0..p2 before every word's read edge and ``phase``
with wclk (signoff sim deser, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Corner
     - Word, shift and held errors
     - Clock to q
     - deser4 current, before and after
   * - tt
     - 0 of 80, 0 of 60, 0 of 18
     - 245.3 ps
     - 179.4 uA, 198.7 uA
   * - ss
     - 0 of 80, 0 of 60, 0 of 18
     - 320.9 ps
     - 173.9 uA, 192.7 uA
   * - ff
     - 0 of 80, 0 of 60, 0 of 18
     - 185.6 ps
     - 186.7 uA, 206.8 uA

The buffers add 19 to 20 uA to each deser4 with PRBS data, which for the two deser4 of a DQ at
1.6 Gb/s is 0.043 pJ/bit at tt, 0.040 at ss and 0.047 at ff. Clock to q is unchanged.

In the first smoke run with the new collect every DQ trained to latency 4, so the burst's last
bit always came from the fall deser4's p0. A copy of des8to16 that dropped the rise p0 still
passed every full-burst check. DQ1 of the smoke test now has a strobe path of 500 ps, which puts
bit 0 on the fall sampler (latency 5) and the last bit in the rise deser4's p0.

The lane's read deck with the new slice ports was run once at tt by hand, with the kit's
transistors in deser4 and the behavioural stand-ins for the other blocks, extended to 300 ns
(``orgalow_lane --standin`` for every other block, then ngspice on the read deck alone). Each
deser4 had 163 edges, and 41 ns after the last one all nine outputs of both held the bits that
the samplers had handed over and the count 163 modulo 4. The whole transistor lane was not run.
