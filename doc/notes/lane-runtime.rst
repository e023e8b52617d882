Lane: a transistor run longer than the bench's time limit
=========================================================

The first whole-lane run on transistors at tt, with the deck's ``.tran 2p`` and
``.option maxstep=10p``, had not finished after 31 minutes and was stopped. The
option does not set the transient's largest step: ngspice takes that from the
``.tran`` line, where it defaulted to the 2 ps print step.

Development runs of the first 40 ns and 80 ns of the same deck at tt on 2026-12-20 (each in
one ngspice thread, several at once on the machine, ``rusage all``; their folders were not
kept) gave these figures:

==============================  ========  ==========  ===========
40 ns of the deck               points    iterations  analysis, s
==============================  ========  ==========  ===========
sparse solver, 20 ps largest     3190      13197       641
sparse solver, 50 ps largest     2720      12133       592
KLU, 20 ps largest               3198      13555       305
KLU and device bypass            3215      13884       221
KLU, DRAM side as 48 ohm only    3193      13818       225
==============================  ========  ==========  ===========

Device evaluation was 75 % of the time (about 15 ms an iteration for some 2900
transistors), so the cost follows the transistor count and the iterations. From
the 80 ns run with KLU, each further nanosecond of the 370 ns lane cost 9 s, near
an hour for the whole run.

Device bypass cut the load time by a third, but two whole runs with it (tt with the first
DRAM side, ff with the second) stopped with "timestep too small" in a pad ESD diode, at 57
and 256 ns, so it was dropped. A later run without bypass stopped in the same way; the cause
was the kit diodes' series resistance (design note "pad_esd: a lane run stopped in a pad
diode"). Bypass has not been tried since that fix.

Fixes, each kept only where it left every block of ours in the deck:

- The deck asks for KLU, and its ``.tran`` line sets a 20 ps largest step (12 ps since the
  attempts of 2026-12-21 below).
- The bench's DRAM side, which used three of our own lvstl_drv cells (480 transistors with
  their trim decoders), is now an LVSTL output stage of one pull-up and one pull-down NMOS a
  line, with legs set at each corner by the dram_legs bench, driven by bench sources of
  50 ohm and 50 ps edges. The DRAM is bench, not IP. 80 ns at tt: 566 s against 666 s.
- ck and ckb come from sines squared by kit gates instead of pulse sources, whose corners are
  breakpoints that each restart the integration with small steps. 80 ns at tt: 6629 time
  points against 7685, 482 s against 566 s.
- The logic's rules now hold the DQS receiver in reset through a write, so our own strobe no
  longer runs dqs_dly and the samplers then, and gate the write serialisers' clock once the
  write has left them, so txser is quiet through the read. Both are what the logic would do
  for power in any case.
- The burst starts one word after the serialisers' release instead of two, and the run stops
  0.5 ns after the read window: 361 ns in all, from 370.

Looser tolerances (abstol 1 nA, vntol 50 uV) changed neither the iterations nor the points.
Run times at the same settings moved by 20 % with the load on the machine.

With all of these, whole lane runs of the one deck on 2026-12-20 (three at once, one thread
each) still took
47 min at tt and 45 min at ss, and more than 52 min at ff, so the CI run would have taken
about an hour, with eight cores and only three of them busy for most of it. The lane now
builds two decks and simulates them at once: the 176-bit write burst, and a 16-bit write
followed by the turnaround, the 20 ns idle and the 320-bit read burst. The read still comes
right after a write, through the same resets and releases, and the longer deck is 261 ns
instead of 361 ns. In lane runs of 2026-12-20 the three corners' six decks, run at once, took 36.5 min at tt,
35.3 min at ss and 40.5 min at ff, with the same bits compared and no errors.

The decks later took ``trtol=2`` so that the channel's pulse matches its S21 at the lane's
20 ps step (design note "Channel pulse check at the lane's time step"). That raised the cost at
tt from 5.98 to 8.59 CPU seconds a simulated bit, which the lane now prints (``cpu_s_per_bit``,
the CPU time of both ngspice runs over the 544 bits that they simulate). They then ran at
``trtol=3``, which still passes the check and takes about 15 % less time than ``trtol=2``, until
the 12 ps step of 2026-12-21 below.

The 320-bit read deck was then the lane's long pole, about 261 ns against the write deck's
153 ns, and the CI run of 2026-12-20 took 76.6 minutes in all. We first split the read into two
decks of 160 bits, each after its own write and turnaround, which cut the longest deck to about
161 ns. In the next CI run on a clean clone (2026-12-20, 74.4 minutes) the kernel killed the tt
read deck for want of memory: each lane deck holds about 2.7 GB from its start (a 0.05 ns run
of the deck, ``/usr/bin/time -v``), so nine lane decks and the mismatch samples ran past the
24 GB of the machine. The read is now one deck of 272 bits, the most the rows need with some
margin: the middle 240 are compared, which with the write's 160 gives 400 bits against 384.
The deck is about 231 ns long.

Where a whole CI run's time goes
--------------------------------

The CI run of 2026-12-20 at 3e312fb took 74.4 minutes and 500 CPU minutes on 8 cores, so it is
bound by CPU rather than by its longest bench. A sign-off run without the lane bench on the same
day (a scratch clone with the lane's entry taken out, while other runs shared the machine) took
185 CPU minutes, faults included; the lane is the rest. Summed over their runs on that loaded
machine, zq (13 runs) took 59 minutes, the model bench 37 (with four decks at once inside each
run), dqsdelay 39, fbdelay (9 runs) 26 and dqs_idle (66 runs) 25; alone on the machine a
dqsdelay run takes about 3 minutes and a zq run about 3. Block characterisation runs seven
times in a CI run (model and lane at three corners, and the logic bench), at 650 to 930 CPU
seconds each.

Each lane deck also spends about 93 s, and 2.3 GB, expanding the kit's transistor subcircuits
before its first time point: every instance carries its own copies of some 60 binned models.
Without ``ngbehavior=hsa`` the expansion takes twice as long and the transient about 9 % less,
a wash over a whole deck (the first 90 ns of the tt read deck, 2026-12-20).

Attempts of 2026-12-20 on the lane decks, each checked on whole decks before it was kept:

- Device bypass, untried since the pad diode fix. On the first 90 ns of the tt read deck it
  took 19 % off the CPU time. Whole lanes with it at tt, ss and ff, three corners at once, took
  7.70, 6.62 and 8.03 CPU seconds a simulated bit, but at tt and ss the read was lost: 128 and
  122 read errors, with the strobe lag measured at 23.3 and 20.4 UI where the plan puts it in
  the fourth UI. At ff the lane carried its 400 bits with no error, but its read energy came out
  at 4.40 pJ/bit against 4.05 without bypass. Bypass skips the model of a device whose voltages
  have moved less than the tolerances, and in this deck that changes what the circuit does, so
  it is not used. (With the bench sources below as well, the 90 ns run stopped at 30.3 ns with a
  time step too small at a pad diode's inner node.)
- The bench sources (DRAM-side gates, aggressors, data words, resets and enables) as
  behavioural sources. A PWL voltage source makes each of its corners a breakpoint, after which
  ngspice cuts the step to a tenth of the next interval and restarts at first order; the read
  puts some eight of them in every UI. A B source's ``pwl(time, ...)`` sets none. The first try
  drove DQ to -0.53 V at 32 ns: a B source's ``pwl()`` carries the last segment's slope on past
  its last point, and each source's last segment is an edge, so the near-end aggressors ramped
  without end once their bits ran out and pulled DQ with them through the coupling. Each source
  now holds its last level out to 1 s. With that, the first 90 ns of the tt read deck took 3708
  time points in the read burst's 35 ns instead of 4344, with the sampler input's crossings
  within 1.8 ps and the samplers' clock crossings within 1.9 ps of the PWL run. ``make lane
  CORNER=tt`` with it then carried its 400 bits with no error, read eye 0.7368 UI (0.7336
  before), model_eye_error_pct 4.34 (4.80), with 4551 CPU seconds for both decks against 4752,
  about 4 % less. It is kept.
- ``trtol=4``: see the design note "Channel pulse check at the lane's time step"; not kept.

Outside the lane decks: the lane bench no longer runs the AF-low and 1.866 Gb/s trainings and
figures, which only the model bench's rows need (about 70 CPU seconds a corner); the zq bench
stops at 1.0 us instead of 1.1 (its loops end at 0.766 to 0.786 us); and the fbdelay and
ctle_tran decks use KLU (at tt, 51 CPU seconds against 69, and 159 against 176). The ngspice init
with ``ngbehavior=hsa`` stays with the decks that use it: without it zq took 165 CPU seconds
against 178 at tt, and the characterisation decks, which run without it, took 483 CPU seconds
against 562 with it.

With these, the CI run of 2026-12-20 at f1dd9e3 on a clean clone with an empty HOME took 64.9
minutes on 8 cores and 393 CPU minutes (``/usr/bin/time`` around ``.ci/run``), against 74.4
and 500: 3 minutes of build and unit tests, 57.7 of sign-off rows and 5.0 of faults. It ended
SIGNOFF OPEN, with the lane's 400 bits at each corner carried with no error. The lane took
8.21, 7.08 and 8.63 CPU seconds a simulated bit at tt, ss and ff (9.58, 8.12 and 10.24 in the
``make lane`` runs before these changes, three corners at once), and its decks 3004, 2771 and
3077 s on the clock, after 5 to 6 minutes of characterisation and training. In the last quarter
hour of the sign-off rows no more than four lane decks were left running on the 8 cores, so the
run is now bound by the read deck (about 231 ns) as much as by CPU. It is still over the 60
minutes asked for. What is left to try: a read deck that starts from reset without the 16-bit
write, with the write deck carrying the turnaround into a short read instead, which takes about
26 ns off the longest deck; and a third deck a corner, which needs the memory of nine lane decks
(2.3 GB each) at once.

Attempts of 2026-12-21
----------------------

In the CI run at d61bf48 (fresh clone, empty HOME, 64.3 minutes) the lane started with the
sign-off rows and ended 57.8 minutes later, while every other bench had ended by 35.8 minutes.
Its characterisation and training took 6.4 to 7.3 minutes, on a machine shared with the twenty
mismatch samples of dqs_idle at a time (lvstl_dc took 170 s on the clock at ff there, against
13 s at tt in the faults' run on an idle machine), and its decks 38 to 51 minutes, the read deck
the longer at every corner (at ff 41.7 minutes for the write and 50.5 for the read).

- A 12 ps largest step at ngspice's default ``trtol`` instead of 20 ps and ``trtol=3``: 6 % less
  analysis on the first 90 ns of the tt read deck, crossings within 2.4 ps, and a channel check
  that comes closer to S21 (design note "Channel pulse check at the lane's time step"). Kept.
- Bits moved from the read deck to the write deck, with the characterisation running six decks
  at once instead of four. A ``make lane CORNER=ff`` run with 240 bits in each deck and the
  12 ps step (2026-12-21, six cores, one two-core job beside it) carried its 400 bits with no
  error, read eye 0.7920 UI, model_eye_error_pct 0.10, 8.22 CPU seconds a simulated bit, and
  its write deck (173 ns) took 32.9 minutes and its read deck (211 ns) 39.7, the same cost a
  nanosecond. The CI run at fe89bfb then split the bits as 272 written (224 compared) and 208
  read (176 compared), about 193 and 191 ns. It took 71.8 minutes and 450 CPU minutes against
  64.3 and 381 (spec rows 62.8 minutes, faults 6.3), with a two-core job started beside it in
  its last 12 minutes. Every bench ran longer: the six lane decks ran side by side to the end,
  each 49 to 54 minutes, and the logic bench's characterisation took 689 CPU seconds in the
  sign-off rows against 399 in the faults' run of the CI at d61bf48, where the machine was
  otherwise idle (578 in this run's faults, beside the two-core job). On this machine a run's
  CPU time grows with the number of runs beside it, so more runs at once and longer overlaps
  cost more than they save. Neither change was kept, and the decks are back at
  208 written and 272 read, four characterisation decks at once.

A read deck that starts from reset, with the turnaround moved into the write deck, was not tried:
it moves the turnaround and idle from one deck to the other and adds about 20 ns to the two
together, where moving bits leaves their sum as it is.

The CI run at 8fd1023 (fresh clone, empty HOME, 2026-12-21), with the 12 ps step alone, ended
SIGNOFF OPEN with the lane's 400 bits at each corner carried with no error, read eye 0.7344,
0.6360 and 0.7904 UI and model_eye_error_pct 4.68, 14.72 and 0.20 at tt, ss and ff. Its time is
no measure of the change: another job ran on two of the eight cores for the whole run, and it
took 82.1 minutes and 437 CPU minutes. The lane's decks took 7.77, 7.36 and 8.17 CPU seconds a
simulated bit at tt, ss and ff (3856, 3652 and 4053 CPU seconds for both decks), against 8.21,
7.08 and 8.63 in the CI run at f1dd9e3, on a machine more loaded than in that run.

CI therefore still runs over the 60 minutes asked for. The runs of this day showed that the
runs' CPU time sets the time, and that it grows with the number of runs beside them. A next
lever to try is the lane decks' size in memory. ngspice gives every transistor its own copy of
each model bin of its kit subcircuit (0.5 MB a transistor with ``ngbehavior=hsa`` and 0.7 MB
without, from a test deck of 1 and of 200 kit transistors on 2026-12-21), so a lane deck holds
2.3 GB, and six of them at once may be running from main memory rather than from cache. We have
not measured that. Transistors of one size that share one model would shrink it, which asks for
the kit's subcircuits to be expanded by the bench rather than by ngspice.

The CI run at f405b92
---------------------

Two changes came before this run. Each lane deck and each characterisation deck now puts its
kit transistors on one shared copy of the kit's model bins (design note "Kit transistors on
one shared copy of their model bins"), which took a lane deck from 2.3 GB to about 70 MB. The rows of the
fbdelay and ctle_tran benches at both temperature ends no longer run ss at 105 C and ff at
-40 C a second time, since those are the corners' own runs: the fbdelay bench runs seven times
instead of nine and ctle_tran five times instead of seven. The fbdelay deck itself grew by a
slot of 1.5 ns (design note "fbdelay: every fd code on both edges").

The CI run at 883a633 (2026-12-21, on the machine that judges a landing) had taken 57.3 minutes
on the clock and 402.5 CPU minutes on 8 cores. The run at f405b92 (2026-12-21, a clean clone
beside ../shared with an empty HOME, the machine otherwise idle) took 49.5 minutes and 354.4
CPU minutes, as ``.ci/run`` printed: about 3 minutes of build and unit tests, 42.5 of sign-off
rows and 4.9 of faults. The lane's decks took 4.47, 4.20 and 5.09 CPU seconds a simulated bit
at tt, ss and ff, against 7.77, 7.36 and 8.17 in the CI run at 8fd1023. The lane at ff ended
last, 41.4 minutes after the sign-off rows started: 7.1 minutes of characterisation, 0.6 of
training and 33.7 of its two decks.

Each bench's share of the ngspice CPU time in that run, from a sampler that read every ngspice
process's CPU time and working folder once a second (/work/runs/cpumon.py, outside the
repository; the faults' copies are counted with the bench that they rerun):

==============================  ============  =====  =======
Bench                           CPU minutes   runs   share
==============================  ============  =====  =======
lane, transistor decks          113.7         6      34.3 %
fbdelay                         35.5          7      10.7 %
model, characterisation         28.9          35     8.7 %
lane, characterisation          27.7          35     8.4 %
dqs_idle                        26.7          66     8.1 %
ctle_tran                       22.1          5      6.7 %
zq                              20.3          13     6.1 %
logic, characterisation         15.2          23     4.6 %
ctle_offset                     14.8          80     4.5 %
dqsdelay                        14.0          3      4.2 %
lvstl                           6.1           9      1.8 %
dqs_edges                       3.2           6      1.0 %
vref                            3.0           16     0.9 %
==============================  ============  =====  =======

The ngspice runs came to 331 CPU minutes of the 354. The rest is the build, the unit tests,
the model's and the logic bench's own code (about 7 minutes) and the faults' rebuild of the
logic. The lane is now both the largest share and the longest path. At the same CPU time a
machine with 2 cores would take about three hours for the run.

The CI run at bbfc236 (2026-12-21, a clean clone, the machine otherwise idle), which adds the
drawn AF-CTLE's configuration beside the main one (its fbdelay bench on the extracted netlist,
about 13 minutes of its own on the clock), took 40.9 minutes on the clock and 295.2 CPU minutes.
The lane's decks took 3.70, 3.44 and 3.96 CPU seconds a simulated bit at tt, ss and ff, against
4.47, 4.20 and 5.09 on the same decks and bits in the run at f405b92. The cause of that
difference was not looked into.

The CI run at c4c63c1 (2026-12-22, a clean clone) took 69.7 minutes on the clock and 493.2 CPU
minutes, over the 60-minute bar. Its lane decks took 5.90, 5.47 and 6.14 CPU seconds a simulated
bit at tt, ss and ff. Since bbfc236 the block benches run at the corner's supply, the AF-CTLE's
comparator tail has doubled, every device has its drawn fingers, the model's fbdelay deck has
12 ns windows, and the drawn AF-CTLE's fbdelay bench ran 30 minutes of its own. Which of these
added how much was not looked into. A run with the extracted AF-CTLE in every bench of the main
configuration was stopped after 83 minutes (design note "The drawn AF-CTLE in the lane").

The CI run at d948e0b (2026-12-22, a clean clone), whose changes from c4c63c1 are in documents
and pending and the removal of a scratch configuration that CI did not run, took 61.2 minutes
on the clock and 438.9 CPU minutes, still over the 60-minute bar. Its lane decks took 5.15,
4.76 and 5.32 CPU seconds a simulated bit at tt, ss and ff on the same decks and bits. The
drawn AF-CTLE's fbdelay bench was ended at tt and ff by signoff's 30-minute bench time-out.
