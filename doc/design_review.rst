Design review
=============

The plan was reviewed before design work by reading it against the specification and working
concrete cases through it: headroom and range at the worst corner with real loads, the logic's
sequences, and the budgets. A second reading of the plan later added the cases D1 to D4. Each
finding below was shown with a failing case. The table gives that case, how serious it is, what
the design does about it, and which bench or run covers it now. Where the covering part is not
built yet, the row names the part, and the case stands in signoff/pending until it is. The
reviews of the first lane (L1 to L12) and of the trained lane (T1 to T19) follow in tables of
their own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - One AF-CTLE offset sign cannot serve both receivers. With the hold sign on DQ a lone 1
       after a run of 0s loses a further first post-cursor, so the AF gain turns negative. With
       the DFE sign on DQS a 0 V idle flips y and flips it back one loop delay later, so the
       receiver rings through the idle.
     - serious
     - afctle has pol (high for DFE on DQ, low for hold on DQS) and vs0..vs1 for the size of
       VOS. The lane's slice ties pol high on the DQ receiver and low on the DQS receiver.
     - Lane run (both receivers in one deck), ctle_tran bench (VOS for each vs and sign, rows
       ctle_vos0 to ctle_vos3 and ctle_vos_dfe). Rows dqs_idle_quiet and af_gain, and the
       planted fault af_sign_reversed.
   * - R2
     - 30 mV of idle noise reaches the DQS decision through 6 dB of peaking, so 60 mV meets a
       VOS of 50 mV before any offset of the pair.
     - serious
     - VOS on DQS of at least 75 mV at the input, chosen with vs. The idle bench drives noise up
       to 2 GHz.
     - Rows dqs_idle_quiet and dqs_burst_edges, 20 samples at every corner.
   * - R3
     - The StrongARM's NMOS pair cannot resolve the ZQ comparison at 0.35 to 0.45 V at ff and
       -40 C.
     - serious
     - A separate zq_cmp with a PMOS-input preamplifier.
     - zqcmp bench, and the zq bench (the logic's ZQ loop on the transistor replicas, row
       zq_pulldown).
   * - R4
     - The ZQ error budget took the comparator offset at one sigma, and a pad voltage error as
       a resistance error. At 1.5 times in resistance the three-sigma sum was 10.9 %.
     - serious
     - zq_cmp offset sigma at most 2 mV and a trim step of about 1 %, about 6 % in all. Since
       the trim was widened (T17) the step at the codes that ZQ finds is up to 1.4 % at ff and
       -40 C, about 6.4 % in all.
     - Rows zq_pulldown and zq_pulldown_mismatch (zq bench), zqcmp bench for the offset.
   * - R5
     - After power-up, or a write that stops with DQS_t high, the DQS receiver holds y high and
       the preamble adds one falling edge, so the fall sampler runs one bit ahead. The write
       strobe also clocks the read deserialisers.
     - serious
     - The write strobe is switched off in a low slot, so it ends with DQS_t low. afctle rstb
       forces y low; the DQS receiver is held in reset through the write, so our own strobe
       does not run the read samplers, and released in the idle before a read. deser4 rstb is
       held from the start of the write and released in that idle, after the receiver.
     - Lane run: a read right after a write, with both releases in the 20 ns idle. The read
       compare fails if both samplers line up with the same bits.
   * - R6
     - deser4 finished a word only on a later strobe edge and the strobe stopped after the
       postamble, so the last word stayed in the pipeline, and a static preamble left bit 0
       unsampled. Fewer than 384 bits were compared.
     - serious
     - Toggling preamble of 2 tCK and postamble of 1.5 tCK. deser4 updates a word within one
       strobe edge of its last bit. The lane writes 208 bits and compares 160 of them, and
       reads 272 and compares the middle 240.
     - Rows prbs_typical_bits and prbs_bits.
   * - R7
     - A dead channel passes training, because a self-seeded checker locks on all zeros and
       every code passes.
     - serious
     - The checker compares with the known sequence at a searched latency and fails an
       all-zero or transition-free input. Centring uses the widest contiguous run. The lane's
       own compare takes its latency from the timing plan (L5).
     - Logic bench cases 3 (dead channel) and 4 (eye split by the line's ends), row
       logic_bench.
   * - R8
     - Vref pass runs can reach code 0, so the midpoint lands about 20 mV high.
     - serious
     - When the run reaches an end, training keeps the code whose DQS-delay run is widest.
     - Logic bench case 6 (clipped Vref run), row read_eye_ss on the trained codes.
   * - R9
     - The DQS delay was sized for 1.8 times between ss and ff, but the kit gives 2.1 to 2.3,
       so the range at ff fell to 0.84 UI. A range of just 1 UI can also split the eye.
     - serious
     - dqs_dly reaches 1.80 UI at ff (L12 below), with thermometer-coded top bits for
       monotonic steps.
     - Rows dqs_delay_range, dqs_delay_step and dqs_delay_monotonic (dqsdelay bench).
   * - R10
     - A feedback delay cell built for a ratio of 2.7 reaches only 0.96 UI at ff, and its
       shortest loop is near 500 ps at ss.
     - serious
     - Five fd bits, a longest code at least 3.5 times the shortest, and lvt devices allowed in
       the shortest loop.
     - Rows fb_delay_min and fb_delay_max (fbdelay bench).
   * - R11
     - Vref code 0 at exactly 0.1 VDDQ and code 63 at exactly 0.45 VDDQ sit on their limits,
       and poly heads move them off at ss.
     - serious
     - A ladder of 174 equal units gives 0.092 and 0.454 VDDQ, and code 42 at VDDQ/3.
     - Rows vref_bottom, vref_top, vref_step_min and vref_step_max (vref bench).
   * - R12
     - The model trains 8 DQ with skews, and a code taken from a skewed DQ misplaces the lane's
       sampling point.
     - serious
     - DQ0 is the lane's DQ. It carries only the DRAM-side DQS-to-DQ skew, which the lane's
       DRAM side has as well (L8), and DQ1 to DQ7 add package and board skew. The lane prints
       its left and right margins.
     - Lane margins, row model_agreement.
   * - R13
     - The lane's supplies give about 10 pJ/bit on a write, because one DQ carries a whole strobe
       pair. One dqs_dly per DQ and the fd capacitors were missing from the read budget.
     - minor
     - Energy per supply and path, the strobe pair and its receiver over 8 DQ, read budget
       2.3 pJ/bit.
     - Lane figures read_pj_per_bit and write_pj_per_bit (stretch rows).
   * - R14
     - Word-clock domains get no clock during reset, and des8to16 capturing on the updating
       edge races the clock tree.
     - minor
     - Asynchronous assert, synchronous release, and capture on the opposite wclk edge.
     - Row reset_unknowns (reset bench). The flow's slack rows wait for the flow. The lane
       reads deser4's words on the rising wclk edge, the one opposite to the edge that updates
       them.
   * - R15
     - The hysteresis thresholds move with the pair's offset and split the two sampler eyes by
       20 to 40 ps.
     - minor
     - Counted in the read timing budget. The model takes both edges' delays from block runs.
     - Row read_eye_ss, and the lane's eye, which folds both samplers' bits.
   * - R16
     - Mismatch rows were counted at three corners.
     - not a fault
     - None needed. Planted circuit faults go into blocks with short benches.
     -
   * - D1
     - A write holds the read-side logic in reset, and a 16-bit read gives at most three wclk
       edges of one polarity. A two-flop synchroniser on wclk uses two of them to release the
       reset, so one of the two bytes of the read is lost.
     - serious
     - The wclk-domain logic (des8to16 and the read FIFO's write side) is released
       asynchronously in the idle before a read, while the strobe is stopped (rule 1 of the
       logic's boundary rules).
     - Logic bench case 7: a single 16-bit read after each write of case 10, checked at the
       FIFO's system-side output.
   * - D2
     - Two reads with no write between them: deser4 is reset only from the start of a write, so
       the 11 strobe edges of the first read leave its divide-by-4 at count 3, and the second
       read's words straddle the data.
     - serious
     - deser4 and the half-word phase of des8to16 are reset in the idle before every read, after
       the previous read has been drained (rule 2). deser4's rstb already clears the divider
       asynchronously, as the lane's read uses it.
     - Logic bench case 8: three reads in consecutive cycles.
   * - D3
     - A 16-bit read ends with words still inside deser4: the last complete word is not taken by
       any wclk edge, and an incomplete one stays in the shift register, because the strobe
       stops 1.5 tCK after the last bit.
     - serious
     - The system clock collects what deser4 holds once the strobe has stopped, before the next
       reset (rule 3).
     - Logic bench case 9: every bit of a 16-bit burst, the last included, and the same reads
       with deser4's shift stages withheld, which lose bits 11 to 15. The lane compares the
       middle 240 bits of its read, so it does not show this case.
   * - D4
     - The strobe comes from a second txser with fixed inputs and bypasses the write FIFO, so a
       pointer synchroniser taking one wclk cycle more or less moves DQ by 8 UI against the
       strobe burst, and the DRAM stores the write shifted by a byte.
     - serious
     - The strobe pattern and the output enables pass through the same FIFO and ser16to8 timing
       as DQ, and both txser dividers are released by one rstb (rule 4).
     - Logic bench case 10: writes at 16 phases of the write clock against the system clock.
       The lane's two txser cells share ck and rstb, and the lane requires bit 0 on the
       far-end strobe edge that the timing plan gives (L5).

Review of the first lane
------------------------

The first lane carried 448 bits with no error at every corner, and a review of its netlists,
benches, lane code and tests then found the cases below. Each was shown failing first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The DQS receiver at ss and -40 C added an edge 1.4 ns after the postamble. Its VOS was a
       constant-gm current times a resistor, and that current falls at cold while the CTLE's
       overshoot does not.
     - serious
     - The offset current is set by 0.2 VDD across a res_high_po resistor, so VOS tracks the
       load resistor over temperature (note "AF-CTLE offset current over temperature").
     - Own rows dqs_idle_quiet_temps, dqs_burst_edges_temps and dqs_post_margin_temps at -40
       and 105 C at every corner.
   * - L2
     - The feedback delay at fd = 0 was 0.894 UI at ss and -40 C once its step came through the
       line. The bench passed only with an ideal 50 ps step on the pad.
     - serious
     - A delayed DFE pair, gated off at fd = 0, leaves the shortest loop fast. fbdelay drives
       its step from the DRAM-side output stage through the channel (note "AF-CTLE feedback delay").
     - Rows fb_delay_min and fb_delay_max, and own rows fb_delay_min_cold, fb_delay_min_hot,
       fb_delay_max_cold and fb_delay_max_hot at -40 and 105 C.
   * - L3
     - The AF-CTLE's offset was about 57 mV at 3 sigma against a DQ VOS of about 45 mV.
     - serious
     - Larger sinks and loads, direct decision inverters and a recomputed budget (note
       "AF-CTLE offset budget", which gives the DQS idle margin that remains).
     - Own rows ctle_offset_3sigma and ctle_offset_dq_3sigma, 20 mismatch samples of the
       ctle_offset bench.
   * - L4
     - ctle_tran printed a VOS at ss from two brief output crossings while y never toggled,
       because its ramp reached only 146 mV.
     - serious
     - VOS is taken from the edges of y on ramps to 200 and 400 mV either side, and every edge
       not found is counted (note "VOS measured on the edges of y").
     - Own rows ctle_vos0 to ctle_vos3, ctle_vos_dfe and ctle_vos_failures at every corner.
   * - L5
     - The read compare aligned each sampler's stream on its own, so a fall stream one sample
       ahead passed.
     - serious
     - The read latency comes from the timing plan and is required exactly, with the fall
       stream one sample after the rise stream. Bit 0 of a write is required on the strobe
       edge that the plan gives.
     - Rows prbs_errors and prbs_typical_errors, unit cases
       link.stream_with_a_known_shift_fails, link.fall_stream_one_sample_ahead_fails and
       link.both_samplers_on_the_same_bits_fail.
   * - L6
     - The write compare searched its sampling offset on every run against an exact
       comparator.
     - serious
     - The far end's offset is trained once on write bits 8 to 39, and bits 40 to 207 are
       compared with 10 mV of margin.
     - Rows prbs_errors and prbs_typical_errors, unit cases link.write_training_finds_the_eye,
       link.write_slip_fails_training and link.write_margin_and_missing_edges.
   * - L7
     - Write energy follows the share of ones, and the write seed gave the fewest ones of all.
     - serious
     - The write carries 104 ones in its 208 bits (PRBS7 seed 0x0e).
     - Stretch row write_energy, unit case link.known_energy_per_bit.
   * - L8
     - The read eye was that of a DRAM with no DQS-to-DQ skew, at a strobe code corrected from
       the judged run.
     - serious
     - The lane takes DQ0's codes from training in the logic on the model at the same corner
       and within the same run. The DRAM side skews DQ0 against the strobe by a draw from
       mt19937 with seed 1, the same draw as the model's (note "Lane: the DRAM side had no DQS-to-DQ
       skew").
     - Rows prbs_errors and model_agreement, unit case link.dram_skew_from_its_seed.
   * - L9
     - The lane's judging code had no test, and four mutations of the eye code passed every
       unit test. run_ngspice had no failing case.
     - serious
     - Alignment, compare, word collection and energy live in src/measure with unit cases,
       one for each mutation.
     - Unit cases measure.longest_run_is_kept, measure.waveform_interpolates_between_samples,
       measure.bits_inside_the_margin_fail, measure.ring_before_an_edge_keeps_the_last_crossing
       and ngspice.error_at_exit_zero_is_refused, and the link cases.
   * - L10
     - channel_check passed a line built for 80 ohm, and its pulse check ran at a finer step
       than the lane's.
     - minor
     - Measured Z0 within 36 to 44 ohm and delay within 360 to 440 ps on the lossless line,
       the pulse check at the lane's time step, and the loss split stated in the channel note.
     - Tests channel_check, channel_impedance_caught and channel_delay_caught.
   * - L11
     - dqs_idle.sp preset its figures to a passing 0, CMake dropped the channel tests silently
       when a file was missing, this review gave 1.6 UI for the delay line, and PRBS7 and the
       corner table were written more than once.
     - minor
     - Each mended. dqs_idle's figures start at failing values, a missing channel file stops
       the configure step, R9 above gives the present range, and PRBS7 and the corners come
       from src/common only.
     - Rows on dqs_idle, the unit tests.
   * - L12
     - dqs_dly reached 1.24 UI at ff, so the lane's ff code put the eye's late edge past the
       line's end.
     - serious
     - Native NMOS switched loads reach 1.80 UI at ff (1.78 UI at ff and 105 C) with the step
       row kept at ss (15.3 ps), note "Loads whose delay tracks the corners less".
     - Rows dqs_delay_range, dqs_delay_step and dqs_delay_monotonic, row eye_1e12 at ff.

Review of the trained lane
--------------------------

The lane that trains itself (logic, link model, ZQ on transistors, 400 bits with no error at tt,
ss and ff on DQ0's trained codes) was reviewed in the same way, with runs of the blocks at both
temperature ends, of the model at another supply and of the lane on other channels. The cases
that are not mended yet stand in signoff/pending under review-t and their number.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The DQS line spans 2.2 UI at tt, so a DQ sees two eyes of about equal width, and
       training could take its fd on one and its delay on the other (DQ1 at tt).
     - serious
     - Not mended yet.
     - Listed as review-t1.
   * - T2
     - A tied fd sweep took the middle code, so DQ3 and DQ7 trained fd 15 and 14 at ss.
     - serious
     - Not mended yet.
     - Listed as review-t2.
   * - T3
     - At ss and -40 C without noise the DQS receiver's first edge after the idle came early,
       its rising edges drifted over the first eight, and settled rises and falls differed by
       33 ps. The loop comparator's tail sat in triode, so its trip followed the CTLE's common
       mode, which dips after the idle. The lane also leaves out the first and last 16 read
       bits.
     - serious
     - The comparator's pair works into diode loads and two mirrors make c, with a tail of its
       own bias that stays saturated through idle and burst (note "AF-CTLE loop comparator").
       Judging every read bit is not mended yet.
     - Own rows dqs_edge_spread_temps and dqs_edge_skew_temps on the dqs_edges bench, at -40
       and 105 C at every corner. The read compare is listed as review-t3.
   * - T4
     - The AF-CTLE offset at ss and -40 C reached 43.1 mV at 3 sigma about the mean against a
       DQ-mode VOS of 40.65 mV there, and the offset rows sampled only tt.
     - serious
     - The balanced comparator output holds the systematic offset within -4.9 to +5.7 mV over
       corners and temperature (note "AF-CTLE offset over corners and temperature").
     - Own rows ctle_offset_3sigma and ctle_offset_dq_3sigma, 20 samples at ss and ff at -40
       and 105 C, with their limit at the smallest DQ-mode VOS there, which the own rows
       ctle_vos_dfe_ends, ctle_vos_dfe_cold and ctle_vos_dfe_hot hold.
   * - T5
     - A write time-out that never fires passed the logic bench, and after a time-out the write
       FIFO kept the aborted burst.
     - serious
     - Not mended yet.
     - Listed as review-t5.
   * - T6
     - ZQ's code-end rule could be disabled without a failure of the logic bench.
     - serious
     - Not mended yet.
     - Listed as review-t6.
   * - T7
     - The nominal case passed a trained delay a quarter of its run off centre and checked no
       Vref, and a Vref trained to a code end raised no flag.
     - serious
     - Not mended yet.
     - Listed as review-t7.
   * - T8
     - On another DRAM skew at ss the model's strobe lag was 36 ps off the lane's, and its eye
       16.2 % wider.
     - serious
     - Not mended yet.
     - Listed as review-t8.
   * - T9
     - eye_width_ui was reported with the bits placed a UI off.
     - serious
     - Not mended yet. The error rows catch that case today.
     - Listed as review-t9.
   * - T10
     - The model used the offset step's timing with the wrong shape, dropped the fd = 0 step's
       slow tail and the DFE centre offset, and checked agreement on DQ0 alone.
     - serious
     - Not mended yet.
     - Listed as review-t10.
   * - T11
     - Margins were quoted from the clock crossing, not the sampler's decision instant.
     - minor
     - Not mended yet.
     - Listed as review-t11.
   * - T12
     - dqs_idle's strobe swing was fixed whatever VDDQ, fbdelay picked the DRAM legs from VDD,
       doc/model.rst's tables are from older runs, make model is silent until it ends and
       fails on a missed row, the model runs four decks at once whatever JOBS says, and two
       stray logs were committed.
     - minor
     - The strobe swing follows VDDQ, fbdelay finds the DRAM legs from an operating point at
       the corner, and the stray logs are gone. The rest is not mended yet.
     - Rows on dqs_idle and fbdelay. The rest is listed as review-t12.
   * - T13
     - On a 36 ohm channel the model bench stopped at ss in its tail fit, and only the nominal
       channel could be run.
     - serious
     - Not mended yet.
     - Listed as review-t13.
   * - T14
     - At ss the feedback delay fell from 561.5 ps at fd 3 to 524.9 ps at fd 4, and after a
       falling decision it came 45 ps later than after a rising one at fd 0 and 582 ps (0.93
       UI) at fd 31, while the rows judged only fd 0 and fd 31.
     - serious
     - Each decision edge has its own NMOS ramp on the same unit-capacitor bank, discharged
       from VDD to the same sense threshold (note "AF-CTLE feedback delay: a ramp for each
       decision edge"). The fbdelay bench sweeps every code on both edges (note "fbdelay: every
       fd code on both edges"). At ss fd = 1 still lies at 1.13 to 1.19 UI against 0.6 UI for
       fd = 0, so 0.8 to 1.13 UI can't be set there.
     - Own rows fb_delay_monotonic and fb_delay_rise_fall, with their _cold and _hot rows, on
       the fbdelay bench, at every corner and both temperature
       ends. The gap at ss is listed as fd-range.
   * - T15
     - The unmatched strobe path grew 185 ps with VDD 5 % low at tt, where the DQ path moved 2
       ps, so a point trained at one supply loses about 0.3 UI at another.
     - serious
     - Not mended yet.
     - Listed as review-t15.
   * - T16
     - ZQ ran once, at start-up, while the driver moves about 15 % over temperature.
     - serious
     - Not mended yet.
     - Listed as review-t16.
   * - T17
     - At ff and -40 C code 0 of the driver's trim was only 5 % (pull-down) and 4 % (pull-up)
       above its target, and at ss the top codes left 3.8 to 5.4 %.
     - serious
     - Longer base resistors and shorter trim legs leave at least 8.4 % at both ends at every
       corner and temperature end. The largest step grows to 1.55 %, near code 0 at -40 C, and
       1.4 % at the codes that ZQ finds at ff (note "Little trim room at the ends of the driver
       range").
     - Own rows driver_trim_room and driver_trim_room_temps on the lvstl bench, rows
       zq_pulldown and zq_pulldown_mismatch.
   * - T18
     - The write was judged by a near-ideal far end, and write_bit0_edge came from a constant.
     - serious
     - Not mended yet.
     - Listed as review-t18.
   * - T19
     - A strobe driven static low before the preamble lost edges at ss; ZQ trims found at one
       temperature end missed the impedance window at the other.
     - minor
     - Conditions of use in the logic document.
     - No bench runs either case.

Review of the drawn AF-CTLE
---------------------------

The first layout of the DQ AF-CTLE was extracted and simulated in the fbdelay bench at tt, ss and
ff (``signoff run signoff/afctle.toml``, 2026-12-21). A2 to A7 were found when the extracted
view went into the main configuration (2026-12-21 and 2026-12-22, runs named in the design
notes "The drawn AF-CTLE in the lane", "AF-CTLE layout" and "Block benches at the nominal
supply").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The schematic's estimated wire loads on the loop (1 fF on c, 3 fF on q, qb and the
       ramps) stand for 20 to 71 fF of drawn wiring (c 21, q 20, qb 58, outp 71 fF). On the
       extracted netlist fd 0 reads 0.83 to 1.40 UI against at most 0.8, and the fbdelay
       bench's settle checks stop it at every corner.
     - serious
     - Partly mended. The loop is drawn in two facing rows around a channel of its own (c
       10.7, qb 13.2, q 6.2 fF), and the comparator's tail runs at 400 uA. The fbdelay bench's
       clocked group reads fd 0 at 405 and 504 ps (rise, fall) at tt, 518 and 603 ps at ss and
       298 and 416 ps at ff against at most 500 ps (design note "AF-CTLE layout").
     - Rows fb_delay_min and fb_delay_max of signoff/afctle.toml, listed in signoff/pending.
   * - A2
     - Every block bench set ``.param vdd=1.8 vddq=1.2`` after signoff's header, so the block
       benches ran at 1.8 V and 1.2 V at ss and ff while the lane and model ran at the
       corner's supply.
     - serious
     - The decks leave vdd and vddq to the header (note "Block benches at the nominal
       supply"). Notes dated before the fix keep their old figures at ss and ff.
     - Unit test benches.take_the_corner_supply; every block row at ss and ff in the CI run.
   * - A3
     - The layout drew narrower fingers than the schematic gave, and the kit bins its models by
       finger width. With the ib reference at 4.5 um fingers and the tails at 22.5 um, the
       tails ran 8 % low, and the extracted CTLE lost 1 dB at 800 MHz before any wiring.
     - serious
     - The schematic gives the drawn fingers (nf), the layout takes its fingers from nf, and
       the copies of ib, pm and kg use their reference's finger width.
     - The layout script draws exactly nf fingers of w/nf; ctle_ac on the extracted netlist
       (run by hand, note "The drawn AF-CTLE in the lane").
   * - A4
     - The drawn outputs (about 45 fF each) and xa, xb (32 fF) took the extracted CTLE to
       5.86 dB at 800 MHz at tt and 4.24 dB at ss, against 7.23 and 7.39 dB.
     - serious
     - Xcs grows to 7 x 7 um. The drawn cell reads 6.03 dB at tt and 5.02 dB at ss; the
       outputs' wiring is not cut further yet.
     - ctle_ac (a sizing bench, run by hand). The lane's read eye on the extracted cell was
       read in a CI run that was stopped (design note "The drawn AF-CTLE in the lane"); the
       main configuration simulates the schematic. Listed as review-a4 in signoff/pending.
   * - A5
     - On the extracted cell the strobe receiver's hold flipped about 500 ps after the output
       crossing, after the strobe had turned again, so y's half periods ran from 209 to
       1049 ps at tt and the model's strobe characterisation found 5 of 6 clock edges at tt
       and none at ss.
     - serious
     - The loop rows and the 400 uA comparator tail. The model's strobe deck, run by hand on
       the extracted cell, gives all 12 edges with half periods of 583 to 702 ps at ss.
     - The model's strobe deck run by hand on the extracted cell, and the lane at tt and ss in
       the stopped CI run. At ss and -40 C the dqs_edges bench still loses edges on the
       extracted cell (listed as afctle-extracted-rows in signoff/pending).
   * - A6
     - The drawn ramps of the delayed DFE pair carry 53 and 73 fF of wiring against a bank unit
       of 7.1 fF, so fd 1 reads 1.67 ns at tt (2.7 UI) against 0.36 ns for fd 0, and training
       can pick a code above 0 whose delay is three UI or more.
     - serious
     - Not mended yet. The ramps' devices and sense inverters must sit beside their banks
       (design note "The drawn AF-CTLE in the lane").
     - The model's fbdelay characterisation on the extracted cell (signoff sim of the lane,
       by hand); listed as fd-range in signoff/pending.
   * - A7
     - With the extracted cell in every bench, each AF-CTLE instance costs about twice the
       CPU of the schematic (548 transistor fingers against about 250 instances), and a CI
       run needs about two and a half hours against two.
     - serious
     - Not mended. The layout key stays out of signoff/orgalow.toml, so the main
       configuration simulates the schematic and the drawn cell is judged in
       signoff/afctle.toml alone.
     - The CI run at b676927, stopped after 83 minutes; listed as layout in signoff/pending.
