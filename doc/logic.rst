Logic
=====

The logic trims the drivers, trains the read receivers and moves data between the system clock
and the two serialisers. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with
``orgalow_top`` at the top and eight DQ sharing one strobe pair. Everything runs on the 100 MHz
system clock ``clk`` except the write serialiser side, which runs on the 200 MHz ``tx_wclk`` of
the DQ txser, and the read side of each DQ, which runs on the word clock of its rise deser4.
Words cross between them through small asynchronous FIFOs with Gray pointers.

.. list-table::
   :header-rows: 1

   * - Module
     - What it does
   * - orgalow_top
     - Ties the modules together, holds the per-DQ read paths and checkers, and applies the
       overrides to the code outputs
   * - regs
     - Register block on the synchronous bus
   * - sequencer
     - Start-up sequence (reset, ZQ, read training, done) with its time-outs, the read sequence
       that every read goes through, and the write clocking of txser
   * - zq_loop
     - Binary search of the pull-down trim, then of the pull-up trim
   * - read_train
     - DQS delay, Vref and fd training of all eight DQ at once
   * - prbs7
     - PRBS7 generator and checker of one DQ
   * - ser16to8
     - Write FIFO and half-word split on ``tx_wclk``
   * - des8to16
     - Byte pairing on the rise word clock, read FIFO and the collect of what stays in deser4
   * - async_fifo, sync2, reset_sync
     - FIFO with Gray pointers, two-flop synchroniser, reset synchroniser

The port list of ``orgalow_top`` is the one the link model and the benches code against. Codes
are LSB first, as the cells number their pins, and DQ ``i`` sits at ``[16i +: 16]`` of the data
buses, ``[8i +: 8]`` of ``tx_dq`` and so on.

Clocks and resets
-----------------

``rst_n`` is asserted asynchronously everywhere. It is released through a two-flop synchroniser
on ``clk`` and another on ``tx_wclk``. The read side of each DQ is the exception (rule 1 below):
it is held by ``rx_hold``, a ``clk`` register, and released asynchronously while the strobe is
known to be stopped. Note that ``tx_wclk`` only runs while a write is being sent, so the write side
leaves reset on the second edge of the first write after ``rst_n``.

``tx_ck_en`` changes just after a rising edge of ``clk``, where the 800 MHz ``ck`` may be high. The
clock gate in front of txser must therefore latch the enable while ``ck`` is low, as an integrated
clock gate does. The lane's bench gate has no latch, and its enable is driven while ``ck`` is low.

Start-up sequence
-----------------

A pulse on ``start``, or a write of 1 to CTRL, runs four steps. ``busy`` is high through the
first three and ``done`` stays high from the end of training until the next start.

1. Reset. The slice is left in its idle resets for RESET_CYCLES, which gives bias and
   references time to settle after power-up.
2. ZQ. ``zq_loop`` runs, and the step ends when it finishes or after ZQ_TIMEOUT cycles.
3. Read training. ``read_train`` runs, and the step ends when it finishes or after
   TRAIN_TIMEOUT times 1024 cycles.
4. Done.

A time-out aborts its step, raises ``zq_timeout`` (and with it ``zq_fail``) or sets every bit of
``train_timeout``, and the sequence moves on, so it always reaches done. A ZQ time-out keeps the
codes of any search that had already finished. Training aborted by its time-out leaves every DQ
at its default codes.

ZQ calibration
--------------

The pull-down trim is found first, on the first replica, then the pull-up trim on the second
replica with the pull-down at its new code. Each search sets the bits from the MSB, starting
at 32. A higher code makes a leg stronger, so the first comparator reads high while the
pull-down is too weak (the trial bit is kept), and the second reads high while the pull-up is
too strong (the trial bit is cleared). ``pd`` and ``pu`` carry the trial code while a search
runs.

The trims hold the driver and ODT impedance at the temperature and supply where ZQ ran, and do
not follow the die afterwards: trims found at one end of the temperature range can leave the
impedance outside its window at the other end. The start-up sequence (a pulse on ``start``, or
a write of 1 to CTRL), which trains the reads again as well, must therefore be run again after
a large change of die temperature or supply.

After every code change the loop waits ZQ_SETTLE cycles, then takes one comparator sample a
cycle through a two-flop synchroniser. A decision needs ZQ_AGREE successive equal samples. A
search whose six decisions all read the same way has met a code end, and raises ``zq_fail``.
With an open ZQ pin the comparator output changes from sample to sample, and a run of 16 equal
samples comes on average once in about 65 000 samples, so in practice only the 4096-cycle
time-out ends that search, with ``zq_fail`` and ``zq_timeout``. The smoke test below runs both
cases.

Reads
-----

Every read, whether the controller asked for it on ``rd_req`` or training needs it, goes through
the same sequence in ``clk`` cycles. Counted from the ``clk`` edge ``t0`` at which the DRAM samples
``rd_cmd``:

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - t0 - 40 ns
     - ``rx_dqs_rstb`` and ``rx_rstb`` low, ``rx_hold`` high (des8to16 and the read FIFO), ``odt`` on
   * - t0 - 20 ns
     - ``rx_dqs_rstb`` released
   * - t0 - 10 ns
     - ``rx_rstb`` and ``rx_hold`` released, ``rd_cmd`` high for one cycle
   * - t0 + (READ_LATENCY + READ_TAIL + 2) x 10 ns
     - collect: the read word of each DQ is registered (t0 + 90 ns by default)
   * - one cycle later
     - ``rd_valid`` for a controller read, or the checkers compare for a training read

The DRAM's preamble starts at t0 + 40 ns and the last strobe edge comes about 15 ns later, so at
the default registers the collect comes about 35 ns after it. A read takes 17 to 19 cycles from one
to the next. Controller reads that arrive while the sequence or a write is running wait in a
counter of up to 15, and are served in turn once the slice is idle. ``odt`` is switched on in the
idle before every read and off at the start of every write.

On each rising edge of the rise deser4's word clock, des8to16 takes the rise word ``q0..q3`` and
the fall word of the same DQ and interleaves them, rise bit first, into a byte. The first rising
edge after the reset comes before deser4 has loaded any word, so it is skipped. The next two
bytes form a 16-bit FIFO word, first byte in the low half.

The end of a burst never reaches the FIFO, because the strobe stops before the word clock can
take it. Once the strobe has stopped, the collect therefore builds a 24-bit read word from
everything the read left behind, in order: the bytes in the FIFO (or a lone first byte), the
word that each deser4 loaded after the last rising edge of its word clock, and the newest bits
in each deser4's shift stages ``p0..p2``. How many of those bits are new follows from the bytes
taken and from each deser4's ``phase`` and ``wclk``, which count its edges since the release
modulo 4. The fall deser4 has had as many edges as the rise deser4 or one fewer. ``mask`` marks
the bits of the read word that are real, so a strobe that stops early, for example right after
its preamble, gives a shorter word and never a stale bit.

A 16-bit burst gives each sampler 11 edges, and the read word then holds 22 bits:

.. list-table::
   :header-rows: 1

   * - Word bits
     - Source
   * - 0 to 15
     - the FIFO word, from the words that deser4 loaded at edges 3 and 7
   * - 16 to 21
     - ``p2``, ``p1`` and ``p0`` of the rise and fall deser4, interleaved, the decisions of
       edges 7 to 9
   * - 22 and 23
     - not real

These are the decisions of each sampler from one edge before its first edge to its edge 9.
Bit 0 of the burst lands at word bit 4 or 5, depending on whether the trained strobe delay puts
it on the rise or on the fall sampler, so the last bit lands at word bit 19 or 20. ``rd_data``
of DQ ``i`` is the read word shifted down by the latency that training found for the DQ, so
``rd_data`` carries the whole burst, bit 0 of the burst in bit 0.

PRBS checker
------------

Each DQ has its own ``prbs7``. The generator starts from the DQ's seed at reset (0x7F, 0x25,
0x4B, 0x13, 0x5A, 0x39, 0x66 and 0x0F for DQ0 to DQ7) and steps x^7 + x^6 + 1 by 16 bits on every
``rd_cmd``, so it follows the DRAM's stream for that DQ. The checker compares each read word with
the expected burst at every latency from 0 to LATENCY_MAX at once: word bit ``j`` against burst
bit ``j - L`` for the 16 bits of the burst, only where ``mask`` is set. Up to latency 8 the
whole burst is compared. A latency passes a code point when it matched on
every read of the point and the bits that it compared held both levels, so an all-zero or
all-one input fails even where a short compare would match. The lowest passing latency is the
one reported.

Read training
-------------

All eight DQ are trained together: each sweep applies one code point to every DQ at once, and
each DQ keeps its own pass runs. A code point is READS_PER_POINT reads, and it passes when the
checker passes. A run is a set of adjacent passing codes, the two ends of the line counting as
separate runs.

1. DQS delay at Vref code 19 and fd 16, codes 0 to 127. The centre is the middle of the widest
   run.
2. Vref at that delay, codes 0 to 63. The code is the middle of the widest run, unless the run
   reaches code 0 or 63.
3. Clipped Vref runs only. For every Vref code inside such a run, the DQS delay is swept over
   TRAIN_WINDOW codes either side of the centre, and the Vref code with the widest delay run is
   kept (the middle of the codes that share the widest run).
4. fd, codes 0 to 31, at the chosen Vref. The delay is swept over the same window at each code,
   and the fd code with the widest delay run is kept (again the middle of a tie).
5. DQS delay again at the chosen Vref and fd, over the whole line, centred on the widest run.
6. One code point at the final codes, which must pass and gives the latency.

A DQ is flagged in ``train_timeout`` when any of its delay or Vref runs is shorter than 8 codes
or its last point fails, and it then keeps its defaults (delay 64, Vref 19, fd 16). The other DQ
carry on. For example a dead DQ fails step 1 on its own.

Step 5 sweeps the whole line rather than the window because an eye near an end of the line can
win step 1 on a tie and then be cut off by that end once Vref and fd have widened it. Step 5
then moves the delay to the other copy of the eye, one UI along.

The number of reads is bounded by the registers. With R reads a point, W codes of window and C
Vref codes inside clipped runs (at most 64), training takes R (321 + (C + 32)(2W + 1)) reads.
At the default registers that is at most 38 532 reads, or 675 000 cycles at about 17.5 cycles a
read, against a time-out of 1 048 576 cycles.

Writes
------

A write is one or more cycles of ``wr_valid``, each carrying one 16-bit word for every DQ. The
FIFO entry holds the data of all DQ, 16 bits of strobe pattern and two output-enable bits each
for DQ and strobe, one for each half. The first word of a burst is preceded by a preamble entry
with DQ low, its lower half idle and its upper half carrying the strobe pattern 0000 1010 with
the strobe enabled. Data entries carry 1010 1010 on the strobe (``d0`` first), which ends low.
Since strobe, data and enables are read from the same entries and split by the same register,
bit 0 always meets the same strobe edge, whatever the phase between ``clk`` and ``tx_wclk``.

ser16to8 pops an entry every second ``tx_wclk`` cycle, the lower half first, and launches each
half on the falling edge. A burst starts only once two entries can be seen, so that a pointer
synchroniser that is one cycle late cannot empty the FIFO in the middle of a burst. The enables
are launched one half later than their data and held for two halves, to line up with the byte on
the line, which txser sends 1.25 ``tx_wclk`` periods after the launch. On the line this gives:

.. list-table::
   :header-rows: 1

   * - Signal
     - Timing against bit 0 and the last bit of a burst
   * - DQ enable
     - on 2 UI before bit 0, off 6 UI after the last bit, DQ low outside the data
   * - strobe enable
     - on 10 UI before bit 0, off 6 UI after the last bit
   * - strobe
     - low for 6 UI, then 4 toggling edges of preamble, so bit 0 is carried by edge 4 counted from
       0. It toggles through the data and is low after the last bit

The enables change on UI boundaries of the line, while the line carries idle zeros on both
sides. On the first ``wr_valid`` of a write, the sequencer holds the DQS receiver, deser4 and the
read side in reset (rule 5), switches ``odt`` off and releases ``tx_rstb`` while the write clock
gate is shut. One cycle later it opens the gate with ``tx_ck_en``. Once the FIFO has been empty
for four cycles with no word pending, it shuts the gate, and ``tx_rstb`` falls one cycle after.
A write that is still in the FIFO WRITE_TIMEOUT cycles after its last word (a dead ``tx_wclk``)
shuts the gate anyway and sets a status flag. Reads wait for a write to end, and the controller
must not start a write while a read is under way.

Registers
---------

The bus is synchronous to ``clk``. A write takes effect on the cycle after it is presented.
``bus_rdata`` is registered and valid the cycle after a read access. Every code has a read-only
register holding the value the logic found and an override that forces the pin whatever the
logic does, training and ZQ included, while its bit 15 is set. The per-DQ registers sit in tables
of eight, DQ ``i`` at the table's base plus ``i``.

.. list-table::
   :header-rows: 1
   :widths: 8 20 6 34 10

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CTRL
     - W
     - bit 0 writes a start pulse
     - 0
   * - 0x01
     - STATUS
     - R
     - bit 0 busy, 1 done, 2 ZQ search failed (never changed sign), 3 ZQ time-out, 4 training
       time-out, 5 write time-out, 6 write FIFO overflow, bits 10:8 sequence step (0 idle,
       1 reset, 2 ZQ, 3 training, 4 done); bits 2 to 6 clear when a new sequence runs
     - 0
   * - 0x02
     - TRAIN_FLAGS
     - R
     - bits 7:0 ``train_timeout``, one bit for each DQ
     - 0
   * - 0x03
     - READ_PASS
     - R
     - bits 7:0 the latest code point, or controller read, passed the checker
     - 0
   * - 0x04
     - READ_COUNT
     - R
     - read commands since reset, modulo 65536
     - 0
   * - 0x08
     - READ_LATENCY
     - RW
     - bits 5:0 read latency in cycles
     - 4
   * - 0x09
     - READ_TAIL
     - RW
     - bits 5:0, places the collect at t0 + (READ_LATENCY + READ_TAIL + 2) cycles
     - 3
   * - 0x0A
     - READS_PER_POINT
     - RW
     - bits 3:0 reads for each code point (0 counts as 1)
     - 4
   * - 0x0B
     - TRAIN_WINDOW
     - RW
     - bits 6:0 delay codes either side of the centre in steps 3 and 4
     - 48
   * - 0x0C
     - LATENCY_MAX
     - RW
     - bits 3:0 highest latency the checker searches
     - 8
   * - 0x0D
     - TRAIN_TIMEOUT
     - RW
     - training time-out in units of 1024 cycles
     - 1024
   * - 0x10
     - RESET_CYCLES
     - RW
     - bits 7:0 length of the reset step
     - 16
   * - 0x11
     - ZQ_SETTLE
     - RW
     - bits 7:0 cycles after a ZQ code change before sampling
     - 8
   * - 0x12
     - ZQ_AGREE
     - RW
     - bits 5:0 equal comparator samples for a decision (at least 2 are taken)
     - 16
   * - 0x13
     - ZQ_TIMEOUT
     - RW
     - ZQ time-out in cycles
     - 4096
   * - 0x14
     - WRITE_TIMEOUT
     - RW
     - bits 7:0 cycles a write may stay in the FIFO after its last word
     - 64
   * - 0x18
     - ZQ_VREF
     - RW
     - bits 5:0 ``zq_vref``
     - 42
   * - 0x19
     - AFE
     - RW
     - bits 1:0 ``dq_vs``, bits 3:2 ``dqs_vs``, bit 4 ``afen``
     - 0x1D
   * - 0x1A, 0x1B
     - PD, PU
     - R
     - bits 5:0 trims found by ZQ
     - 32
   * - 0x1C, 0x1D
     - PD_OVERRIDE, PU_OVERRIDE
     - RW
     - bits 5:0 code, bit 15 enable
     - 0
   * - 0x20 + i
     - DQS_DELAY
     - R
     - bits 6:0 trained DQS delay
     - 64
   * - 0x28 + i
     - VREF
     - R
     - bits 5:0 trained Vref
     - 19
   * - 0x30 + i
     - FD
     - R
     - bits 4:0 trained fd
     - 16
   * - 0x38 + i
     - LATENCY
     - R
     - bits 3:0 latency of burst bit 0 in the read word
     - 0
   * - 0x40 + i
     - DQS_DELAY_OVERRIDE
     - RW
     - bits 6:0 code, bit 15 enable
     - 0
   * - 0x48 + i
     - VREF_OVERRIDE
     - RW
     - bits 5:0 code, bit 15 enable
     - 0
   * - 0x50 + i
     - FD_OVERRIDE
     - RW
     - bits 4:0 code, bit 15 enable
     - 0
   * - 0x58 + i
     - DELAY_RUN
     - R
     - bits 7:0 width of the final DQS-delay run
     - 0
   * - 0x60 + i
     - VREF_RUN
     - R
     - bits 5:0 first and bits 13:8 last code of the Vref run of step 2
     - 0

Blocks at the boundary
----------------------

Timing is counted in strobe edges, as the cells count it.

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
       4w + 1 and falls at edges 4w + 3, so des8to16 takes a word on wclk's rising edge. After
       edge k, p0, p1 and p2 hold the bits taken at edges k, k - 1 and k - 2. phase rises at
       edges 4w and falls at edges 4w + 2. After n edges, (phase, wclk) is (0, 0), (1, 0),
       (1, 1) or (0, 1) for n modulo 4 equal to 0, 1, 2 or 3. Every output holds while the
       clock stops, high or low.

Bursts and resets
-----------------

A read burst of 16 bits gives each sampler 11 strobe edges: 2 of the toggling preamble, 8 of data
and 1 of the postamble. The DRAM's strobe must go from the 0 V differential idle straight into the
toggling preamble, DQS_t high first, as the link model's DRAM side and the lane drive it. A
driven static low ahead of the preamble shortens the receiver's first low pulse, and at ss the
longer DQS delay codes were seen to drop that pulse, so the first preamble edges are lost.
wclk, which is divided from the strobe, gets at most three edges of one polarity in that time
and stops with the strobe. The rules below follow from it.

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
   stay in deser4's shift stages, which it brings out on p0..p2. phase and wclk tell how many
   of those bits are new. The reset before the next read must come after that. A check reads
   a single 16-bit burst after a write at the FIFO's system-side output and compares every
   bit, the last one included.
4. The write strobe is built from the same words as DQ: its 1010 pattern and the drivers' output
   enables pass through the same FIFO and ser16to8 timing as the data, and the dividers of both
   txser cells are released by one rstb. Bit 0 of a burst then meets the same strobe edge on
   every write, whatever the phase between the system clock and wclk. The strobe's words lead
   the data by one word, which gives the write preamble.
5. The DQS receiver's rstb is held low from the start of a write until the idle before the next
   read, so our own write strobe does not run the read samplers, and the clock of the write
   serialisers is gated off (ck low, ckb high) once a write has left them.

The logic follows all five rules as the sections above describe. The lane follows rules 1, 2,
4 and 5 at the level it has: its one read comes after a reset of deser4 released in the idle, and both txser
cells share ck and rstb, so the lane prints the far-end strobe edge that last precedes the
sampling point of bit 0 of the write (figure write_bit0_edge, counted from 0 at the first edge).
It compares the middle of each burst, so it does not show rule 3.

Verification
------------

These runs were made on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - Lint
     - ``make lint`` (Verilator 5.046, ``--lint-only -Wall``), CTest ``logic.lint``
     - no warning
   * - Synthesis
     - ``make synth`` (Yosys with read_slang, sky130_fd_sc_hd at tt, ``rtl/synth.tcl``), CTest
       ``logic.synth``
     - 21 127 cells, 231 287 um2, 4842 flip-flops (68 of them on the falling edge of
       ``tx_wclk``), no latch
   * - Reset test
     - ``make reset``, ``signoff sim signoff/orgalow.toml reset``, CTest ``logic.reset_clean``
     - unknown_outputs = 0
   * - Reset test, one register left unreset
     - CTest ``logic.reset_unreset_register`` (the test copies ``rtl/`` and applies
       ``tests/reset/unreset-register.patch``)
     - unknown_outputs = 1 (``tx_oe_dqs``)
   * - Smoke test, nominal
     - CTest ``logic.smoke_nominal``
     - 480 checks, no failure. A single read after each of the 16 writes has all 16 bits of
       every DQ right
   * - Smoke test, open ZQ pin and a dead DQ
     - CTest ``logic.smoke_faults``
     - 12 checks, no failure
   * - Smoke test at the default registers
     - CTest ``logic.smoke_default_registers``
     - training in 674 825 cycles and 38 533 reads, no failure
   * - Logic bench
     - ``signoff sim signoff/orgalow.toml logic --corner tt --samples 0``, rows logic_bench and
       logic_checks
     - checks = 541, failures = 0
   * - Logic bench, ZQ time-out that never fires
     - fault ``zq_timeout_never_fires`` (``tests/faults/zq-timeout-never-fires.patch``), ``signoff
       run signoff/orgalow.toml --only faults``
     - failures = 4, all in the open-pin case, so logic_bench fails (the check's clean pass was
       not run to its end)
   * - Logic bench unit tests
     - CTest ``logicbench.*``
     - 15 tests pass

The reset test in ``tests/reset/reset_tb.sv`` runs in Icarus. It holds ``rst_n`` low with ``clk``
running three times: from power-up with the word clocks stopped, with every clock running, and
with the word clocks stopped during reset and after it. After each release it checks every
output bit on every ``clk`` falling edge and every ``tx_wclk`` rising edge, through a write, the
start-up sequence and a controller read, and prints how many output bits were ever X or Z.

The smoke test in ``tests/reset/logic_smoke.cpp`` runs ``orgalow_top`` in Verilator against
behavioural cells: a txser and its clock gate with the timing above, samplers and deser4 pairs
that count as the cell does, a DRAM that sends PRBS7 bursts with the interface's slots and seeds,
and ZQ comparators. Each DQ gets its own DRAM skew, strobe path delay, Vref eye and best fd, and
two of the eyes have Vref runs that reach code 0 and code 63. DQ1's short strobe path puts bit 0
of its bursts on the fall sampler (latency 5), the other DQ train to latency 4. The nominal run
checks the ZQ codes, that every DQ's delay lands within 20 ps of its eye centre and its Vref and
fd within 2 codes of the eye's, two reads in a row, reads whose strobe stops after 1 to 21 of its
22 edges, writes at 16 phases of ``ck`` against ``clk``, the enable timing, and second writes
that start while the gate is closing. A single read follows each of the 16 writes, with the
strobe at its own phase against ``clk`` (16 steps over one period), and all 16 bits of every DQ
are compared at ``rd_data``. The fault run opens the ZQ pin and kills DQ7. The behavioural cells are the test's own and only as good as
their reading of the block timing.

Logic bench
~~~~~~~~~~~

The logic bench (``orgalow_logicbench``, ``src/logicbench``) runs ``orgalow_top`` against the link
model instead of behavioural cells. It characterises the blocks at tt with the model's own
characterisation, with the channel run at the ZQ codes that the logic finds on the replicas, and
then steps the Verilated logic through ``LogicSession`` (``src/model/training.hpp``), the same
harness that trains in the model bench. The read path is the model's, with its DQS-to-DQ skews.
The DRAM belongs to the bench: it sends each DQ's PRBS7 from its seed in the interface's slots,
40 ns after ``rd_cmd``, and it can hold lines at 0 V or move its bursts against ``clk``. The
write side is behavioural. A txser of the bench, with the timing of the table above and a clock
gate that latches the enable while ``ck`` is low, drives ``tx_wclk`` and records the line one UI
at a time, with the enables as the driver sees them in the middle of each UI. No far-end
receiver is modelled, so writes are judged at the driver.

A few rules hold for every case:

- Each step of a start-up sequence is bounded by its own time-out read from the logic, plus 64
  cycles. The ZQ step gets RESET_CYCLES + ZQ_TIMEOUT, training TRAIN_TIMEOUT x 1024. A step that
  reaches its bound fails a check and ends the case, whose later checks then fail as well.
  Controller reads must come back within 40 cycles each and a write must release txser within
  80 cycles.
- A DQ's sampling point is inside its eye when its trained delay code lies in a passing run of
  the model's scan, at least a quarter of the run's width from its nearer end. The scan runs
  8 BL16 reads at the trained Vref and fd and passes a delay code when every bit of every burst
  is decided at least 10 mV on its side. Each strobe edge is judged against the bit that its
  count in the burst gives it, as deser4 takes it, not the one the timing plan puts under it
  (see the note "Logic bench: the split-eye case and the first preamble edge").
- Reads at ``rd_data`` are compared bit by bit with the burst that the DRAM sent for that read
  command, all 16 bits of every DQ, with no search of alignment.
- The program exits with 1 and prints no figure when the characterisation fails or a case
  throws.

The nominal start uses the default registers. The other starts use one read a code point,
which costs a quarter of the time and is enough for the flags and choices that they check.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Case
     - What the bench does
     - What is checked
   * - 1 nominal
     - Start-up with the model's skews, then four controller reads
     - Both steps end within their bounds, ZQ ends with no flag on the codes at which the
       characterised replicas cross the reference, no DQ is flagged, every DQ's sampling point is
       inside its eye, and the reads carry the DRAM's bits
   * - 2 open ZQ pin
     - Both comparators random on every ``clk`` (mt19937, seed 7)
     - The ZQ step ends within its bound with ``zq_timeout`` and ``zq_fail``, and the sequence
       reaches done
   * - 3 dead channel
     - All eight lines at 0 V, then DQ2 and DQ5 only
     - Exactly the dead DQ are flagged and keep their default codes, and the others are inside
       their eyes
   * - 4 eye split by the line's ends
     - DQ1 and DQ6 skewed so that their eyes lie across code 0 and code 127, DQ1's cut evenly and
       DQ6's unevenly (chosen from scans of 16 skews)
     - The eye passes at both ends and the two end runs together are wider than the run between
       them, so joining the ends would go wrong, and each DQ is trained on the widest run
   * - 5 strobe stopped after its postamble
     - Eight reads on case 1's slice with the bursts 0 to 8.75 ns late, so the strobe stops at
       every phase of ``clk``
     - Every bit of every DQ at ``rd_data``, the last bits included
   * - 6 clipped Vref run
     - Every DQ receiver 20 mV off at its input (the Vref table moved up), which pushes the Vref
       pass runs further past code 0
     - Every Vref run reaches code 0 or 63, and the trained Vref is the one that the clipped-run
       rule gives when it is replayed from the training trace, and every DQ is inside its eye
   * - 7 D1
     - A single read after each write of case 10
     - Every bit of every DQ at the read FIFO's system-side output (``rd_data``)
   * - 8 D2
     - Three reads asked for in consecutive cycles, no write between them
     - Three words from consecutive read commands, every bit
   * - 9 D3
     - Eight reads; then four more with the deser4 shift stages withheld from the logic
     - Every bit, the last included, and the shift stages and phase were driven. With the stages
       withheld, bits 11 to 15 go wrong and no bit below them, which shows that the last bits
       reach ``rd_data`` through ``p0..p2``
   * - 10 D4
     - Writes of two words at 16 phases of ``tx_wclk`` against ``clk`` (ck phase in steps of
       312.5 ps and a gate that passes ``ck`` 0 to 3 edges late)
     - Both words on the line, bit 0 on strobe edge 4, the enables 2 and 10 UI ahead of bit 0
       and 6 UI past the last bit, the strobe ending low and the DQS receiver held while our
       strobe is driven

The line spans 2.2 UI from code 0 to code 127 at tt, so in case 4 a whole copy of each eye lies
between the two cut ones and wins. The check that the joined ends would be wider makes sure the
case still tells a trainer that joins the ends from one that keeps them apart.

Results of ``signoff sim signoff/orgalow.toml logic --corner tt --samples 0`` (2026-12-20):

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Failures
     - CPU s
   * - 1 nominal
     - 53
     - 0
     - 33.2
   * - 2 open ZQ pin
     - 4
     - 0
     - 8.8
   * - 3 dead channel
     - 38
     - 0
     - 8.1
   * - 4 eye split by the line's ends
     - 22
     - 0
     - 7.1
   * - 5 strobe stopped after its postamble
     - 72
     - 0
     - under 0.1
   * - 6 clipped Vref run
     - 35
     - 0
     - 9.2
   * - 7 D1
     - 144
     - 0
     - under 0.1
   * - 8 D2
     - 26
     - 0
     - under 0.1
   * - 9 D3
     - 67
     - 0
     - under 0.1
   * - 10 D4
     - 80
     - 0
     - under 0.1
   * - all
     - 541
     - 0
     - 66.4, and 367.5 for the characterisation

The ZQ step took 320 cycles in case 1 and 4115 in case 2, where its time-out ended it. The
nominal start-up took 416 741 cycles and 23 788 reads, at the default registers. In case 9 the
model handed 1879 changes of the shift stages and phase to the logic over eight reads, and with
the stages withheld 53 bits of bits 11 to 15 went wrong and none below. In case 6 every Vref run
started at code 0 and ended at codes 20 to 24, and the trained Vref codes were 3 to 5 against 6
to 8 in case 1.

The planted fault ``tests/faults/zq-timeout-never-fires.patch`` drops the counting of the ZQ
step's time-out. In the fault check (``signoff run signoff/orgalow.toml --only faults``,
2026-12-20) the patched copy failed the row logic_bench. Its bench printed failures = 4, the four
checks of case 2, whose ZQ step was still running at its bound of 4176 cycles with no flag
raised, and every other case passed. The check's clean pass over the specification was not run
to its end, so no verdict of the fault check itself is recorded here. The fault's build
configures a tree of its own in the copy, because the copied ``build/cmake`` names the original
tree's paths.

Design notes
------------

Training on an eye cut by the end of the line. In the first smoke run (2026-12-20) DQ3's delay
ended 48 ps off its eye centre with a run of 31 codes against 40 on the other DQ. At Vref 19 its
two copies of the eye, one UI apart, had equal runs, and step 1 kept the first, which sits next
to code 0. Once Vref and fd had opened the eye, the run reached code 0 and its middle moved away
from the centre. The last delay sweep now covers the whole line and takes the widest run there,
which is the other copy. DQ3 then landed 3 ps from its centre.

Writes lost while the gate closed. A second write whose first cycle fell in the cycle in which the
write clock gate was shutting was taken into the FIFO, but the sequencer saw no ``wr_valid``
afterwards and never restarted txser, so the word stayed in the FIFO. The smoke test found it at a
gap of 12 cycles between two writes. The sequencer now also starts a write from the ``wr_valid``
of the cycle before.
