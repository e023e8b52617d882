AF-CTLE: less peaking on DQ, the strobe's peaking switched by pol
================================================================

**What fails.** af_gain_ui must be at least +0.05 and the model gave -0.0720 at tt on the
cell as it stands (worst DQ7, DQ0 -0.0136, eye_1e12_ui 0.6312, signoff sim of the model bench at
tt, 2026-12-20). The cause is in "Model: AF feedback narrows the read eye". The CTLE
over-equalises the read channel, so h1 at its output is negative and the DFE sign of the DQ
loop adds to the ISI instead of cancelling it.

**How much peaking DQ wants.** We took the pad pulse of the same tt run (channel_steps, a
one-UI pulse from the DRAM edge) through the measured AC response of the model's ctle_ac
deck for a few degeneration values, by FFT, and read the cursors at the pulse peak. The pad
has h0 = 276.6 mV and h1 = +35.8 mV.

.. list-table::
   :header-rows: 1

   * - Degeneration
     - Gain at 800 MHz over DC (dB)
     - h0 (mV)
     - h1 (mV)
   * - 6.9 k, 75 fF (the cell)
     - 5.4
     - 436.3
     - -62.9
   * - 6.9 k, 32 fF
     - 2.3
     - 344.8
     - +0.1
   * - 6.9 k, 18 fF
     - 0.8
     - 313.7
     - +22.6
   * - 6.9 k, 9 fF
     - -0.5
     - 292.5
     - +38.0
   * - 3.5 k, 75 fF
     - 0.9
     - 527.1
     - +30.9

The DQ VOS at vs = 1 is 46 mV at the input, about 49 mV at the output, so DQ wants well
under 1 dB of peaking. Halving Rs instead raises the DC gain by 4.3 dB, which would pull
every input-referred VOS code out of its row unless the offset reference moved with it.

**Why one response can't serve both.** The strobe code's hold offset is 274.5 mV at the
input (ctle_tran at tt), and the strobe at the pad is smaller than that at 800 MHz. The
strobe receiver only toggles because the CTLE lifts 800 MHz about 5.4 dB over DC. With 32
fF the lift falls to 2.3 dB, which we did not run on the strobe, and DQ still gets no
positive h1. So the cell keeps 9 fF across Xrs always and adds 66 fF more
only while pol is low, which is the strobe's mode. pol is static on both instances, and the
port list is unchanged.

**Attempt 1, NMOS switch.** Two 132 fF capacitors from sa and sb to a floating pair of
plates, joined by an NMOS with its gate on polb. The model's vos deck stopped with
"Timestep too small" at 972 ns, on the DQ pad's diode, with both 19 fF and 9 fF fixed parts
(model bench at tt). The plates float near ground when the switch is off and follow sa and
sb. A PMOS switch with its gate on pol keeps them near VDD, and a hand run of the same
vos deck then finished.

**Attempts 2 and 3, PMOS switch.** The model as committed filters the strobe legs with the
CTLE fitted to ctle_ac, which runs with pol high, so with this cell it saw no peaking on the
strobe and no strobe edge. The runs below therefore used a copy of the model, not
committed, which fits the strobe's CTLE from the same deck with pol low and does not stop
the bench when the 1.866 Gb/s training flags DQ0. Both ran at tt, characterised by signoff
sim and judged by ``orgalow_model --judge-only``, 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Fixed part
     - af_gain_ui (worst)
     - af_gain DQ0
     - widening on the other DQ
     - eye_1e12_ui
     - 1.866 Gb/s
   * - 19 fF (attempt 2)
     - -0.1256 (DQ5)
     - -0.0080
     - +0.0080 to +0.0344
     - 0.5728
     - 6 DQ flagged
   * - 9 fF (attempt 3)
     - -0.1096 (DQ2)
     - +0.0648
     - +0.0296 to +0.0656
     - 0.5816
     - all flagged

The same 9 fF cell and model copy at ff gave af_gain_ui -0.0184 (DQ2), +0.0784 on DQ0 and up
to +0.0976 on the others, eye_1e12_ui 0.6512, and trained at 1.866 Gb/s (0.6578 UI). The ss
run stopped in the model's fbdelay deck (see below).

With 9 fF the loop widens the eye on seven DQ at tt, by 0.055 to 0.066 UI on five of them. The
worst DQ in each run is one that trained at latency 2 with a DQS delay code near 100 (fd 10
in both), where its afen-high eye is about 0.15 UI narrower than the others. The same DQ
trained at latency 3 near code 40 with afen low. The row takes the worst of eight, so it
stays missed at -0.1096, the best figure.

**Other rows on the 9 fF cell** (signoff sim, 2026-12-20). ctle_ac in DQ mode at tt: 0.60
dB at DC, 0.90 dB at 800 MHz, 1.30 mA from VDD as before. ctle_tran met every VOS row at tt,
ss and ff (vs = 1 at 46.1, 44.0 and 47.6 mV, vs = 3 at 274.6, 256.7 and 284.2 mV, DFE 43.9,
42.9 and 51.3 mV), but its latency grew from 375 to 481 ps at tt. dqs_idle at -40 and 105 C
gave no idle or missed edges at tt, ss and ff, with post margins of 137.9, 75.7 and 203.2 mV
at least. fbdelay met at tt and ff and missed at ss:

.. list-table::
   :header-rows: 1

   * - Corner
     - min_ui (at most 0.8)
     - max_ui (at least 1.2)
     - min_ui at -40 and 105 C
   * - tt
     - 0.637
     - 2.00
     - 0.609, 0.668
   * - ss
     - 0.838 (missed)
     - 2.72
     - 0.685, 0.838 (missed)
   * - ff
     - 0.449
     - 1.46
     - 0.449, 0.532

We did not probe the ss loop. The likely cause is the slower DQ output edge, which reaches
the comparator's trip later after the zero crossing, while the note on the feedback delay
gives the fd = 0 loop only about 0.05 UI to spare at ss.

**Outcome.** The cell is back at its 75 fF degeneration. The 9 fF cell still missed af_gain
on the worst DQ, missed fb_delay_min at ss, and needs a model change before the model bench
can train with it. The model's fbdelay deck also stopped on it at ss at fd code 26 with
"offset step: no crossing found", because the falling offset step at codes 25 and up lands
after the deck's 5 ns window. At 1.866 Gb/s the DQ eye closes without the peaking. A next
attempt would have to keep the fd = 0 loop at ss, for example with the comparator's tail
raised, before less DQ peaking can stay.

**The planted fault.** tests/faults/af-sign-reversed.patch crosses the gates of both DFE
pairs, so DQ gets the hold sign. On the 75 fF cell the model at tt then measures +45.6 mV of
hold at vs = 1 in DQ mode and gives af_gain_ui -0.0440 (DQ5), DQ0 +0.0048, against -0.0720
without the fault (model bench at tt on a patched copy, 2026-12-20). The row fails either
way, so it can't show the fault caught, and the patch has no fault entry yet.
