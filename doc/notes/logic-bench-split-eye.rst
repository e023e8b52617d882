Logic bench: the split-eye case and the first preamble edge
===========================================================

**The model's eye and the logic disagreed on DQ6.** In the first run of the logic bench
(signoff sim of the bench ``logic`` at tt, 2026-12-20) every check passed, but in the split-eye
case DQ6 was trained on delay code 73 while the middle of its eye in the bench's scan was code
68, 54.6 ps away. The logic's final delay run was 42 codes against 48 in the scan.

The scan then judged each strobe edge against the data slot that the timing plan puts under its
sampling instant. The logic instead takes a bit for every edge that deser4 counts. DQ6's skew put
bit 0 of each burst on the first preamble edge at the low codes of that eye. That edge starts
from the 0 V idle, so the receiver times it from where it leaves zero, about 55 ps ahead of an
edge that swings through zero. Bit 0 was then sampled in the idle before it, and the logic failed
those codes. The scan skipped the same strike, because by the timing plan it fell before slot 0.

The scan now takes each edge's slot from its count in the burst, with the offset voted by the
edges in the middle of the burst, and passes a code only when every slot of every burst was
judged once. On the kept characterisation of that run (``orgalow_logicbench --judge-only``,
2026-12-20) DQ6 then trained on code 73 with the scan's run at 55 to 91, whose middle is 73.

**The fixed skew no longer split DQ6's eye.** With the stricter scan, the copy of DQ6's eye next
to code 127 lost its low codes in the same way, and the case's fixed skew (a tenth of a UI off
an even split) left no passing code at 127. The check that the eye lies across both ends missed
(same judge-only run). The case now scans 16 skews a sixteenth of a UI apart at the nominal
codes and takes, for DQ1, the one that splits the eye most evenly and, for DQ6, the one that
splits it most unevenly with at least 8 codes at each end. Either must leave the two end runs
together wider than the run between them. On the same kept run DQ1's end runs were 26 and 25
codes and DQ6's 13 and 37, against 47 between, and both DQ trained on the run between.

**A moved DQ trained to other codes, where its eye no longer wrapped.** In the CI run at 883a633
(2026-12-21), after the feedback delay became the two ramps of the design note "AF-CTLE feedback
delay: a ramp for each decision edge", the check that DQ6's eye lies across both ends missed at
tt: the skew chosen at the nominal codes (+156.2 ps from the model's) split the eye there, but
DQ6 then trained to Vref 9 and fd 1, where the scan found runs of 12 and 0 codes at the ends and
47 between (``signoff sim signoff/orgalow.toml logic``, run folder /work/runs/logic-tt, not
kept). The logic did what it should there, and its own check, that DQ6 trained on the widest
run, held. The case now takes the skews that split the eye at the nominal codes as candidates,
in the order of the old choice, trains each (at most four), and keeps for each DQ the first
whose eye still lies across both ends at the codes it trained to; the checks are made on a last
run with those skews, and miss where no candidate kept its split. In the next run (same command,
run folder /work/runs/logic-tt2) DQ6's first candidate gave 12 and 0 codes and was dropped, its
second (+195.3 ps) gave 16 and 39 codes against 48, and the bench passed its 541 checks.
