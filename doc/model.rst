Link model
==========

The link model is the read path of eight DQ and their shared strobe, stepped in C++ on a grid
of 32 samples a UI, with the logic's own orgalow_top (Verilated) closing the ZQ and training
loops around it. Every analog block in it is described by numbers that the model bench
measures on the transistors at the same corner, in the same run, just before it uses them. The
program is ``orgalow_model`` (``src/model``), its decks are in ``benches/model``, and
``make model CORNER=tt`` runs it through ``signoff sim`` as the bench ``model``, which gives
the model rows of the specification. The same program with ``--lane`` is the bench ``lane``
(``make lane``). It goes on from the model's figures to the whole transistor lane at the codes
that the logic trained for DQ0, and compares the two (see Lane run). ``make train CORNER=ff`` runs the same bench and prints
the ZQ codes and the trained codes of each DQ. ``make margin`` prints the margin scan and draws
the bathtub and the training trace into doc/plots.

Characterisation
----------------

Each deck includes the corner's models and cells from signoff, drives its block through a real
source impedance and edge, and loads it with its next stage. The program prints every
parameter with the deck and corner it came from, and a failed run or measure stops it.

dram_legs runs first and sets the legs of the bench DRAM's output stage, which every deck with
the DRAM side and the lane then use. lvstl_dc and vref follow. The logic then runs its ZQ search on the replicas that these two
decks describe (see Training in the logic), and every later deck runs with the pd and pu codes
that it found, so the channel is characterised under the trained termination.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it measures
   * - dram_legs
     - Operating point of one pull-down and one pull-up NMOS leg of the bench DRAM's output
       stage (benches/lane/dram.spice). The pull-down legs give 48 ohm at VDDQ/6 and the
       pull-up legs VOH = VDDQ/3 into 48 ohm, each count rounded. At tt that is 19.77 and
       40.70, so 20 and 41.
   * - lvstl_dc
     - Current of two pull-down units (through odt, on a pad) and two pull-up units (on an
       internal node) against the node voltage from 0.18 to 0.62 V, for all 64 codes, in one
       nested dc sweep. Five units give the driver and ODT impedance. The first ZQ replica
       (two pull-down units against 240 ohm to VDDQ) and the second (two pull-ups against
       two pull-downs) are solved on these tables.
   * - lvstl_edges
     - Pad and far-end edges of the driver at the ZQ codes into the channel and the DRAM's
       pull-down legs.
   * - vref
     - vref_dac output at every code with the receiver load and the slice's 2 pF.
   * - ctle_ac
     - AC response of the DQ AF-CTLE (afen low) from its input pin to ``outp - outn``, with
       both samplers on the output, and its output offset at zero input.
   * - sampler_offset, sampler_aperture
     - sa_latch offset from a 0.5 mV-a-cycle triangle, and its aperture from a 10 mV step
       swept through the clock edge in 5 ps steps, with a real deser4 as load.
   * - vos
     - First y edge on slow ramps at 5 mV/ns (-250 to +250 mV and back for vs 0 to 2, -450
       to +450 mV for vs 3, the strobe code), in DQ mode (pol high) and strobe mode (pol low).
       A ramp that leaves y untoggled fails.
   * - channel_steps
     - Pad voltages of DQ, DQS_t and DQS_c when the DRAM's output stage steps, and of DQ
       when each aggressor's far end steps by 2/3 VDDQ behind 48 ohm, with our pads, ODT at
       the ZQ's pd code and both AF-CTLEs as loads.
   * - fbdelay
     - Feedback delay at every fd code: the DRAM stage steps through the channel into the
       AF-CTLE, whose fd code moves on every 8 ns. The offset step is the afen-high output
       less the afen-low output of a second run.
   * - dqs_front
     - Strobe from the DRAM stage through the channel, pads, ODT, the DQS AF-CTLE in hold
       mode and dqs_dly at code 0 to both sampler clocks, with a sampler and a deser4 clock
       input on each.
   * - dqs_line
     - dqs_dly alone at all 128 codes, driven like the AF-CTLE's y output, with the same
       loads. The pad-to-clock delay at code k is the front end's delay at code 0 plus this
       line's change from code 0 to k.

The whole characterisation took 378, 377 and 637 CPU seconds at tt, ss and ff (signoff sim
of the model bench, 2026-12-20, with other simulations sharing the machine), against the three
minutes of the architecture's budget. dqs_line and fbdelay are about half of it. The decks
therefore run four at once, each started as soon as the codes it needs are known: everything
but the termination-dependent decks at once, and those after ZQ. At tt the characterisation
then took 2.5 minutes on the clock for 508 CPU seconds (make model, 2026-12-20). The decks run with an ngspice init of their own, because the project's
``ngbehavior=hsa`` made the dc sweep six times slower with the same numbers.

How each block is modelled
--------------------------

**Channel.** A pad waveform is the low level plus one step response for every edge that the
DRAM side makes, a rise or a fall, taken from channel_steps with the earlier responses of the
same run taken out. Each response is kept for 8 ns on the grid and then continued by one
exponential fitted to its second half. The channel's skin cells leave a tail of about 3 % of
the swing with a time constant near 6 ns, so this matters. Each tail is one decaying number,
which keeps the cost of a sample the same however long a run is. DQ i has DQ i-1 and DQ i+1 as
left and right aggressors, and DQ0 and DQ7 get a neighbour outside the byte with its own PRBS7.
A neighbour's edge adds the aggressor response measured for the lane's 2/3 VDDQ source.

**CTLE.** The AC run is fitted by

.. math::

   H(s) = G \frac{1 + s/\omega_z}{(1 - s/p_1)(1 - s/p_2)(1 - s/p_3)} e^{-s\tau}

We fit :math:`|H|^2` as a ratio of polynomials in :math:`\omega^2` up to 3 GHz, which is
linear in the coefficients once it is multiplied out. Ten passes reweight each point by the
last denominator, so the fit's error becomes a relative one (Sanathanan and Koerner's
iteration). The left-half-plane roots of the denominator in :math:`s` are the poles, and
:math:`\tau` is the slope of the phase that the rational part leaves. At tt the fit is
:math:`G = 1.054`, a zero at 238 MHz, a pole pair at 921 MHz with Q 0.52 and a pole at
1492 MHz, with 31 ps of excess delay, within 0.1 dB and 1.9 degrees of the AC run to 3 GHz.
With one zero and two poles it was 2.7 dB off. The DQ step responses are filtered by
:math:`H` once, by FFT, so the receiver output is a sum of responses too.

**AF loop.** The output is the filtered sum, less :math:`G\,V_{ref}` of the DQ's Vref code,
plus the offset. y changes when the output crosses zero. An offset step of
:math:`\mp 2V_o` then follows, centred at the crossing plus the measured feedback delay for the
edge and fd code, with an erf shape of the measured 10-90 % time. :math:`V_o` is the output
step that fbdelay sees (50.3 mV a side at tt, vs 1), scaled to other vs codes by the ramps. Its
sign comes from the vos ramps, where the DFE threshold moves towards the previous bit. The
slow ramps give only 27 mV input-referred at vs 1 with a centre of +15.7 mV, against the 48 mV
that the 2 ns step gives, so we take the size from the transient and the sign and code ratio
from the ramps. The centre offsets are printed and not used.

**Strobe.** DQS_t and DQS_c are summed like DQ, once at the pads and once through
:math:`H`. The receiver toggles when the CTLE output passes its hold offset taken to the
output (:math:`G` times ``vos_hold`` of the dqs_vs code), and the edge is timed from the pad's
zero crossing before that, as dqs_front measures it. The decision must see the peaking,
because the strobe code's offset (about 265 mV at tt) is larger than the strobe's swing at the
pad at 800 MHz, and the receiver toggles only through the CTLE's gain at that frequency. A short gap between bursts can leave the pair idling a few
mV off zero. The first preamble edge is then timed from where it leaves that idle level. Each DQ's sampler clocks follow at the pad-to-clock
delay of its own code, rise and fall separately.

**Samplers and deser4.** A sampler decides on the output averaged over a uniform window of
1.25 apertures (which has the measured 10-90 % width), centred at the measured aperture
middle, less its offset. deser4 follows the timing in the logic document: the bit taken at
edge k is the decision at edge k-1, and word w is complete at edge 4w+3. The shift stages
(p0..p2) and the counter's first stage (phase) are sent to the logic as well. When rx_rstb
falls, the Johnson counter clears and wclk and phase fall with it, as in the cell.

**DRAM side.** ``rd_cmd`` at t0 starts the toggling preamble at t0 + 40 ns: 4 preamble slots,
16 data slots, two toggling postamble slots and one low slot, then the drivers let go. DQ i
carries PRBS7 from its seed in the interface table. Its DQS-to-DQ skew comes from
``dram_dq_skew`` in src/common/skew, which the lane calls too. Every DQ draws within +-110 ps
(0.18 UI) from mt19937 seeded with 1, and DQ1 to DQ7 add a package and board skew within
+-60 ps from a second mt19937 seeded with 2. DQ0's skew is -18.3 ps, with DQ ahead of the
strobe, and training must find it like the others.

**ZQ.** ``zq_pd_q`` is high when the first replica's node lies above the Vref code's voltage,
and ``zq_pu_q`` when the second replica's does, both solved on the lvstl_dc tables. The
comparators themselves are ideal here. Their offset is judged by the ZQ bench.

**Idle line.** Between reads the line is idle for most of the 175 ns that a read takes in the
logic. Once no edge's ring, tail start, offset step or sampler strike is pending, the read path
jumps to 64 samples before the next edge. Each output is then a level plus exponential tails, so
the jump multiplies every tail by its decay over the jumped samples and gives the same samples
as stepping would. The jump is refused when either end of it would toggle a receiver, and it is
never taken while the history is kept for the figures.

Training in the logic
---------------------

``src/model/training.cpp`` steps the Verilated logic against a copy of the read path. The
logic is built from ``rtl/`` with ``verilate()``, inside a wrapper
(``orgalow_model_top.sv``) that only brings out the training's state for the trace. clk runs
at 100 MHz and the inputs change on its falling edge, as in the logic's smoke test.

.. list-table::
   :header-rows: 1

   * - When
     - What passes between the logic and the read path
   * - every half period
     - the read path runs to the edge and hands over the deser4 events up to it (wclk, q0..q3,
       p0..p2 and phase of every DQ, rise and fall), each group of events at one instant
       followed by an eval
   * - clk rising edge
     - ``rd_cmd`` seen high before the edge starts a burst at the edge; after the edge the DQS
       delay, Vref and fd codes, ``dq_vs``, ``dqs_vs``, ``afen``, ``rx_rstb`` and
       ``rx_dqs_rstb`` go to the read path, a setting only when it changes
   * - clk falling edge
     - ``zq_pd_q`` and ``zq_pu_q`` from the replicas at the present ``pd``, ``pu`` and
       ``zq_vref``, and the harness's bus accesses

The harness releases ``rst_n``, writes READS_PER_POINT, TRAIN_WINDOW and AFE, pulses
``start`` and runs until ``done``, with a bound of 1.5 million cycles beyond the logic's own
time-outs. It then reads the codes from the ports and the latency and run widths from the
registers. At the default registers a training run makes about 23 000 to 26 500 reads in 400 000
to 465 000 cycles, because every Vref run reaches code 0 and the clipped-run step sweeps the
DQS delay window at each Vref code of the run. It takes 21 to 41 CPU s, of which the read path
is most. The ZQ search alone takes 341 cycles.

The bench trains three times: at 1.6 Gb/s with afen high, at 1.6 Gb/s with afen low (AFE
written with afen clear), and at 1.866 Gb/s with afen high. Each run prints the ZQ codes, and
for each DQ its fd, DQS delay and Vref codes, the latency, the width of the final DQS delay run,
the Vref run of step 2 and its flag. A ZQ fail flag or a flag on DQ0 stops the bench. A flag on
another DQ leaves that DQ at the logic's default codes and is judged by the figures. The first
run also writes every point of its sweeps (training.csv) and the trained codes
(training_codes.csv), which ``make margin`` draws.

Figures
-------

Every figure is taken at the codes that the logic trained, on 32 BL16 reads a DQ, one every 40
UI. ``eye_width_ui`` is the architecture's eye, measured by ``eye_width`` in src/measure (10 mV
margin) on the sampler input, folded at each bit's own clock crossing. ``eye_1e12_ui`` is the
width of the bathtub (src/measure/bathtub) at an estimated rate of 1e-12, with 3 mV rms noise
at the CTLE input and 3 ps rms jitter on the strobe. The bathtub is taken on the sampler's view
of the output, averaged over the aperture, with each bit at its own clock crossing. The noise is taken as white to 2 GHz,
which the CTLE turns into 4.66 mV rms at the sampler at tt. ``af_gain_ui`` is the 1e-12 eye
with afen high less the one with afen low, each at its own trained codes. ``eye_1e12_1866_ui``
repeats the first at 1.866 Gb/s with the codes trained at that rate. Each is the worst of the
eight DQ, with DQ0's beside it. ``training_cpu_s`` is the CPU time of the three training runs.

The margin scan chooses nothing. For each Vref code it runs the figure traffic at each DQ's
trained fd and marks every DQS delay code at which every bit is decided at least 10 mV on its
correct side. It is printed as the widest passing run and its centre for each Vref code, with
the trained Vref marked, so that training can be compared with it.

The lane replica runs DQ0 alone with the lane's own read burst and neighbours (src/lane hands
over the bits), DQ0's trained codes and DQ0's skew, and measures on the sampler input the bits
that the lane compares (the middle 240 of its 272), so that the lane can put the model's eye beside its own.

Lane run
--------

With ``--lane`` the program does all of the above except the margin scan, which the lane takes
nothing from, and then builds the whole transistor lane (src/lane/run) at the corner. None of
the lane's inputs comes from a file:

.. list-table::
   :header-rows: 1

   * - Lane input
     - Where it comes from
   * - pd, pu
     - The logic's ZQ search on the model, which is also the termination that the channel was
       characterised under
   * - dqs_delay, vref, fd
     - DQ0's codes from the first training (1.6 Gb/s, afen high)
   * - dq_vs, dqs_vs, afen
     - What the harness writes into AFE before training: 1, 3 and 1, the register reset values
   * - DRAM legs
     - dram_legs at the corner
   * - DRAM-side skew of DQ
     - ``dram_dq_skew(0)``, -18.3 ps, the value that training saw on DQ0
   * - strobe_whole_ui
     - The model's strobe lag at DQ0's codes, rounded down

The read compare needs the whole UIs by which the fall sampler's clock lags DQ at the sampler
input (design note "Lane: a read stream one sample off passed the compare"). We take that lag
from the characterisation: the strobe path from a falling pad edge to clkb at the trained DQS
delay code (dqs_front and dqs_line), less the DQ path from the pad's crossing of the trained
Vref to the CTLE output's zero crossing (channel_steps filtered by the fitted CTLE, rise and
fall averaged, AF offset left out), less DQ0's skew. The lane measures the same lag on its own
read waveforms (``strobe_lag`` in src/measure/link) and prints both, as ``strobe_lag_ui`` and
``model_strobe_lag_ui``. When the two lie in different whole UIs the program prints its figures
and then fails. The compare is never searched.

The lane prints its own figures as before, then the model's for the same bits: the lane replica
at the same codes and skew gives ``model_eye_width_ui``, ``model_left_margin_ui`` and
``model_right_margin_ui``, and ``model_eye_error_pct`` is 100 |model eye - lane eye| / lane eye
on the sampler-input eye width. The model bench's own figures are printed with the prefix
``model_bench_``, because the lane's ``eye_width_ui`` is the lane's.

Note that both eyes are measured with each bit at its clock crossing, while the sampler decides
an aperture middle later (122 ps at tt). Training centres the decision in the eye, so the clock
crossing sits about 0.2 UI before the middle of the sampler-input eye, and the left margin is
the smaller one by about 0.4 UI. That is expected and is the same in the model and the lane.

The model part adds the characterisation, three trainings and the figures to the lane's own
ngspice runs. The program prints the time of each part on the clock, and the CPU time of the
characterisation (``characterisation_cpu_s``), the trainings (``training_cpu_s``), the figures
and replica (``model_figures_cpu_s``) and the lane's two decks (``lane_cpu_s``).

Results
-------

From ``make train`` at each corner (signoff sim of the model bench), 2026-12-20, on main's cells
after the deser4 and dqs_dly changes. Each figure is the worst of the eight DQ, with DQ0's in
brackets. The lane's read eye beside the replica is from the lane run in the README, made at the
lane's own codes on the earlier cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - eye_width_ui
     - 0.8120 (0.8272)
     - 0.6912 (0.7088)
     - 0.7616 (0.8296)
     -
   * - eye_1e12_ui
     - 0.7312 (0.7464)
     - 0.6048 (0.6272)
     - 0.6888 (0.7528)
     - at least 0.35
   * - af_gain_ui
     - -0.0208 (-0.0168)
     - -0.0200 (-0.0096)
     - -0.0672 (-0.0224)
     - at least 0.05 (missed)
   * - eye_1e12_1866_ui
     - 0.4712 (0.4805)
     - 0.4637 (0.4702)
     - 0.6550 (0.7277)
     - at least 0.35 (stretch)
   * - replica_eye_width_ui
     - 0.7672
     - 0.6736
     - 0.7136
     - lane 0.6728, 0.6240, 0.6392
   * - characterisation_cpu_s
     - 377.6
     - 377.1
     - 637.2
     - budget about 180
   * - training_cpu_s
     - 82.8
     - 88.8
     - 106.1
     -

The codes that the logic trained for DQ0 at 1.6 Gb/s with afen high, and the ZQ codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - pd, pu
     - fd
     - DQS delay
     - Vref
     - final DQS delay run
   * - tt
     - 26, 23
     - 1
     - 33
     - 6
     - 50
   * - ss
     - 56, 52
     - 6
     - 38
     - 7
     - 36
   * - ff
     - 4, 3
     - 0
     - 80
     - 6
     - 62

No DQ was flagged at any corner, and every Vref run of step 2 reached code 0, so the clipped-run
step ran on every DQ. The middle of every DQ's 1e-12 eye lies within 15 ps of its clock
crossing at every corner. On the earlier dqs_dly, whose range at ff was shorter, the final delay
runs of three DQ at ff ended at code 127 and one eye's middle lay 40 ps off.

AF feedback narrows the eye on most DQ at every corner, so af_gain is missed. The note "Model:
AF feedback narrows the read eye" traces it to the CTLE, which over-equalises the channel, and
shows the transistors narrowing the eye as the model does. The bathtub of DQ0 and of the worst DQ
and the training trace at tt are drawn in doc/plots/bathtub_tt.png and
doc/plots/training_tt.png.

Checking the AF loop on transistors
-----------------------------------

``orgalow_model --af-check`` trains once with afen high and then runs af_check.sp, which sends 8
zeros and the 127 bits of DQ0's PRBS7 from the DRAM's output stage through the channel into our
pad, ODT and the DQ AF-CTLE, with one tracking and one deciding sampler on its output, once with
afen low and once with afen high. The model runs the same bits at DQ0's trained Vref and fd. The
program prints the rms and peak difference of the two outputs, and the eye at 10 mV margin of
each on the last 117 bits, at each bit's instant from the timing plan. It is a check run by hand
and prints no figure. The results at tt are in the note on the AF gain.

Interface to the logic
----------------------

``ReadPath`` (``src/model/readpath.hpp``) is written against the port list of orgalow_top.
The harness in ``training.cpp`` sets the codes and resets as the logic drives them, calls
``read_command`` on each clk rising edge with rd_cmd high, and calls ``advance(t)``, which
returns the deser4 outputs up to t as events in time order.

.. list-table::
   :header-rows: 1

   * - orgalow_top port
     - ReadPath
   * - rd_cmd
     - ``read_command(t)``
   * - dqs_delay, vref, fd (per DQ)
     - ``set_dqs_delay``, ``set_vref``, ``set_fd``
   * - dq_vs, dqs_vs, afen
     - ``set_dq_vs``, ``set_dqs_vs``, ``set_afen``
   * - rx_rstb, rx_dqs_rstb
     - ``set_rx_reset``, ``set_dqs_reset``
   * - rx_rwclk, rx_fwclk, rx_rq, rx_fq, rx_rp, rx_fp, rx_rphase, rx_fphase
     - ``PinEvent`` from ``advance``
   * - pd, pu, zq_vref, zq_pd_q, zq_pu_q
     - ``zq_pd_q(pd, zq_vref)``, ``zq_pu_q(pd, pu, zq_vref)``

The channel responses belong to the pd code that ZQ found before the channel decks ran, so a
later change of the pd code changes only the ZQ comparators.
