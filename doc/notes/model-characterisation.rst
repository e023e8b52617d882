Model: failures met while bringing up the characterisation at tt
=================================================================

**Strobe front end paired with the wrong clock edge.** The first run read 93.9 ps from the
DQS pad to clk at code 0, where the dqsdelay bench gives 813 ps for dqs_dly alone. The delay
through the AF-CTLE and the line is longer than one UI, so the first clk edge after a strobe
edge belongs to the strobe edge before. The strobe's switch-on from 0 V is no edge for
strobe_edges but does clock the line. The deck's edges are now paired by count, clk's rises
with the pad's rises from the switch-on on, and clkb's with the pad's falls, which gives
1345.3 ps and 1369.0 ps (dqs_front, tt, 2026-12-20).

**Strobe edge timed from a stale crossing.** The model stopped with a sample outside its kept
output. After the postamble DQS_c's release left the pad difference a few mV above zero, so
the next preamble rose without a sign change and the edge took the crossing of the burst
before, 8 ns earlier. The receiver now walks back from the sample that passes its threshold to
where the difference left zero, or to where it came within 5 % of the threshold of it.

**CTLE fit with one zero and two poles.** The fit missed the AC run by 2.7 dB and 15 degrees
to 3 GHz (ctle_ac, tt). With a third pole it is within 0.1 dB and 1.9 degrees, with the zero
at 238 MHz.

**Offset size from the ramps against the transient.** The vos ramps give 27.3 mV of DFE
offset at vs 1, input-referred, with its centre at +15.7 mV, while fbdelay's step 2 ns after
a crossing is 50.3 mV a side at the output (DC gain 1.054). The model takes the transient's
size and the ramps' sign and code ratios. The difference has not been traced in the cell.

**Run time.** With the project's .spiceinit (ngbehavior=hsa) the driver's dc sweep took 62 s
against 9 s without it, for identical tables (hand runs at tt). The decks get an init of their
own. The whole characterisation still takes 292 CPU s at tt against the three-minute budget.

**AF gain negative.** At tt the 1e-12 eye is 0.6760 UI with afen high and 0.7512 to 0.7768
with afen low (worst DQ7, orgalow_model --judge-only on the tt run of 2026-12-20), so af_gain
is -0.0752. It was traced later to the CTLE, which over-equalises the channel (see the note
"Model: AF feedback narrows the read eye").
