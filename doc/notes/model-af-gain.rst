Model: AF feedback narrows the read eye
=======================================

**What fails.** af_gain_ui must be at least +0.05 and is negative at every corner. The first cut
of the model, with codes from its margin scan and fd fixed at the code nearest one UI, gave
-0.0752 at tt. Trained in the logic, on the cells of main before the deser4 and dqs_dly
changes, it gave -0.0968 at tt, with fd 15 to 17 on four DQ. On the present cells the logic
picks fd 0 to 6 with afen high at tt and ss, where the loop does the least harm, and af_gain_ui
is -0.0208 at tt and -0.0200 at ss (signoff sim of the model bench, 2026-12-20). The eye with
the loop on is the narrower one on seven of the eight DQ at tt and on all eight at ss.

**Cause.** The CTLE over-equalises the read channel, so the first post-cursor at its output has
the opposite sign to the one at the pad. At tt the model's pulse response through the line has
h1 = +35.7 mV against a main cursor of 276.8 mV at the pad, and h1 = -60.1 mV (h2 = -18.1 mV)
against 428.5 mV at the CTLE output (channel_steps and ctle_ac of the tt run above, a one-UI
pulse from the DRAM edge, sampled at the pulse peak and whole UI after it). The DQ loop has the
DFE sign, which moves the threshold towards the previous bit. That cancels a positive h1, but
with a negative h1 it adds to the ISI, and the eye gets narrower the later the offset step
comes. The model's AF loop takes its sign, size and timing from the cell's own decks (vos,
fbdelay), and the transistor check below narrows the eye as the model does, so the cause lies in
the circuit, not in the model.

**Check against the transistors.** ``orgalow_model --af-check`` runs af_check.sp: the DRAM's
output stage sends 8 zeros and the 127 bits of DQ0's PRBS7 through the channel into our pad,
ODT and the DQ AF-CTLE, whose output is loaded by one tracking and one deciding sa_latch as in
ctle_ac. The same bits run through the model at the same codes. The eye at 10 mV margin is then
measured on both outputs at each bit's instant from the timing plan, over the last 117 bits.
At DQ0's trained codes at tt (Vref code 6, fd 1, vs 1), on the characterisation of the tt run
above (orgalow_model --judge-only --af-check):

.. list-table::
   :header-rows: 1

   * - Eye at 10 mV (UI)
     - afen low
     - afen high
     - widening
   * - transistors
     - 0.8704
     - 0.8600
     - -0.0104
   * - model
     - 0.8640
     - 0.8592
     - -0.0048

With afen low the model's output is within 9.8 mV rms (24.0 mV peak) of the transistors'. With
afen high it is within 18.2 mV rms (44.3 mV peak), the largest differences falling where the two
loops' offset steps are a few picoseconds apart. The same check on the earlier cells, at the fd
16 that training chose then, gave -0.0928 UI on both. What agreed: the width of both eyes, the
narrowing and the output levels. The transistors' peaks after a long run stand about 20 mV
higher than the model's.

Hand runs of the same deck with afen high only, on the same bits and Vref, give no setting of
the loop that widens the eye on the transistors. The widths are in UI at 10 mV margin, against
0.8704 with afen low:

.. list-table::
   :header-rows: 1

   * - Sign (pol)
     - fd 0
     - fd 16
     - fd 31
   * - DFE (high)
     - 0.8592
     - 0.7792
     - 0.7384
   * - hold (low)
     - 0.8696
     - 0.8296
     - 0.7504

**Where the fix lies.** In the AF-CTLE, not in the model. With less peaking, h1 at the CTLE
output turns positive again and the DFE loop has something to cancel. The model needs no change
for this row.

**First cut of the check.** The first af_check.sp loaded the output with two tracking samplers,
lighter than the one tracking and one deciding sampler that ctle_ac and a read present. Its
peaks then stood about 50 mV above the model's, and the afen-low output differed by 33.4 mV
rms. With the ctle_ac load it differs by 11.3 mV rms on the same cells.

**Attempts in the cell.** The note "AF-CTLE: less peaking on DQ, the strobe's peaking
switched by pol" keeps the strobe's 6 dB and gives DQ under 1 dB, which turns h1 at the DQ
output to about +34 mV at tt. Three attempts are recorded there. The best, with 9 fF fixed,
widens the eye by +0.0648 UI on DQ0 and by +0.030 to +0.066 UI on six more DQ at tt, but the
row stays missed at -0.1096 UI, set by one DQ that trained at latency 2. Those runs needed a
model that fits the strobe's CTLE with pol low, which the committed model does not do. The
same cell missed fb_delay_min at ss (0.838 UI), so the cell went back to 75 fF.
