The drawn AF-CTLE in the lane
=============================

The AF-CTLE's schematic no longer carries estimated wire loads: the drawn cell
(build/gds/afctle.gds) and Magic's extraction of it (capacitance only) are
meant to stand in every bench and in the lane. Given its layout key in
signoff/orgalow.toml, signoff simulates that extraction wherever the cell
appears. Three faults showed up on the way, each found by simulating the
extracted netlist at tt and ss on 2026-12-21 and 2026-12-22, and a fourth (the
cost of a CI run) took the key out again. The figures below come from
``signoff sim signoff/orgalow.toml ctle_ac --corner CORNER -j 1`` on the
extracted cell unless another run is named.

Fingers that the schematic did not have
---------------------------------------

The first layout drew most devices with narrower fingers than the schematic
gave (the bias diode Xbias as four fingers of 4.5 um against one of 18 um, the
input pair as eight of 3.75 um against four of 7.5 um, and so on), because LVS
merges parallel devices and the rows had to stay low. The kit bins its models
by finger width, so the extracted CTLE was a different circuit. Most of it came
from the ib mirror: the reference had 4.5 um fingers and the tails 22.5 um, so
the tails carried 8 % less current. With every wiring capacitor deleted from
the extracted netlist, ctle_ac at tt read 6.23 dB at 800 MHz against 7.22 dB on
the schematic, and the schematic given the drawn fingers read the same 6.22 dB.

The schematic now gives every device the fingers that the layout draws (nf),
the layout takes its fingers from nf, and the copies of ib use the
reference's 4.5 um fingers (Xt1a and Xt1b 30 each, Xt2 120). On the schematic
that gives 7.23 dB at tt and 7.39 dB at ss.

High-frequency gain on the drawn cell
-------------------------------------

The outputs carry about 48 fF of wiring each and xa and xb about 32 fF, where
the schematic had none. The extracted CTLE then read 5.86 dB at 800 MHz at tt
and 4.24 dB at ss, against 7.23 and 7.39 dB on the schematic. Deleting groups
of wiring capacitors from the extracted netlist and rerunning the deck by hand
put most of the loss on the outputs (7.39 dB at tt without their wiring),
then on xa and xb (5.75 dB without theirs). The routing of sa and sb had added
about 50 fF across Xcs, which raised the gain, and it went when the layout
brought those nets down short.

Xcs grows from 6 x 6 to 7 x 7 um (75 to 103 fF). With the tail current of the
next section, the drawn cell then reads 6.10 dB at tt and 4.93 dB at ss.

Strobe receiver on the drawn cell
---------------------------------

The lane's model bench stopped at its strobe characterisation on the first
extracted view: "the line gave 5 and 5 clock edges, not 6 each" at tt, and 0
and 0 at ss (``signoff sim signoff/orgalow.toml lane`` at tt and ss). In hold
mode the offset pairs keep the last decision, and the loop flips them only
after the output crossing has gone through the comparator and the decision
inverters. On the drawn cell that took about 500 ps at tt, so the hold still
held the old state when the strobe turned again, and y came out with half
periods of 209 to 1049 ps where 625 are expected.

The model's strobe deck was then run by hand on copies of the extracted
netlist with the wiring capacitors of chosen nets scaled. With the wiring of
c, q, qb and cbf at 30 % the half periods at ss stayed within 555 to 698 ps.
At 65 % on all the loop's nets an edge was lost. A stronger comparator alone
(its tail at 400 uA) left 334 to 900 ps at tt.

The comparator's tail now runs at 400 uA (Xkt 80 fingers of 4 um), the cbf
inverter doubles, and the layout draws the decision inverters and the
comparator's mirror outputs as one local cell (design note "AF-CTLE layout").

Feedback delay above fd 0
-------------------------

The delayed pair's two ramps carry 63 and 73 fF of drawn wiring where the
schematic had 3 fF, against a bank unit of 7.1 fF, because each ramp runs from
the capacitor row at the bottom to its start and hold devices in the loop rows.
The wiring adds about ten units to every code, so fd 1 lands far above fd 0
and the codes above it barely step. The model's characterisation (``signoff
sim signoff/orgalow.toml lane``, 2026-12-22) read:

=====  ==================  ==================  ==================
fd     tt, rise / fall     ss, rise / fall     ff, rise / fall
=====  ==================  ==================  ==================
0      356 / 449 ps        450 / 528 ps        275 / 369 ps
1      1672 / 1672 ps      2228 / 2236 ps      1294 / 1263 ps
2      1748 / 1699 ps      2349 / 2288 ps      1331 / 1284 ps
=====  ==================  ==================  ==================

No code but fd 0 then lies in the 0.8 to 1.2 UI range at any corner, and training can take
a code above 0 whose delay is three UI or more (DQ2 at fd 11 and DQ7 at fd 22
at ss, the two worst eyes of the model bench, 0.398 and 0.417 UI against 0.50
to 0.56 UI for the DQ trained at fd 0). The fix is in the layout: the ramp's
start, hold and reset devices and the sense inverters beside the banks, so
that only the start signals travel. It is not done yet.

The model's own fbdelay deck stopped the lane at ss on the drawn cell ("fbdelay
at fd code 20, offset step: no crossing found", ``signoff sim
signoff/orgalow.toml lane --corner ss`` on 2026-12-22). Its 8 ns windows, with
the falling step at 4.5 ns, ended before the delayed steps of the long codes,
so each window began inside the last one's step. The windows are now 12 ns
with the fall at 6.5 ns, and the next lane run at ss went through its
characterisation.

Trials at ss that were dropped
------------------------------

To win back the gain at 800 MHz, Xcs at 8 x 8 um, and Xcs at 8 x 8 um with Xrs
lengthened to 24 um, were each taken through the model bench at ss (``signoff
sim signoff/orgalow.toml model --corner ss -j 2`` from two scratch trees on
2026-12-22). ctle_ac on the extracted netlist gave 5.62 and 5.70 dB at 800 MHz
against 5.02 dB, but the peak moved down to 417 MHz at 8.8 dB. Training at
1.866 Gb/s then failed on seven DQ in the first and on DQ0 in the second, and
the first stopped with a DQ compared over too few bits, so neither was kept.

The lane on the extracted cell
------------------------------

A CI run on a clean clone at b676927, with the layout key in
signoff/orgalow.toml (2026-12-22), ran the lane at tt and ss to the end before
it was stopped (see the next section). Beside it, the same figures on the
schematic from the CI run at bbfc236 (block benches then at 1.8 V at every
corner, note "Block benches at the nominal supply"):

=====================  ==============  ==============  ==============  ==============
Figure                 tt, schematic   tt, extracted   ss, schematic   ss, extracted
=====================  ==============  ==============  ==============  ==============
bits, errors           400, 0          400, 0          400, 0          400, 0
eye_width_ui           0.8088          0.6680          0.7296          0.4872
left_margin_ui         0.1680          0.0976          0.1328          0.0120
model_eye_width_ui     0.8232          0.6760          0.7640          0.5144
model_eye_error_pct    1.78            1.20            4.71            5.58
read_pj_per_bit        3.6532          4.1584          3.3162          3.7202
cpu_s_per_bit          3.70            7.57            3.44            6.94
=====================  ==============  ==============  ==============  ==============

read_eye_ss (at least 0.55 UI at ss) is missed on the extracted cell by
0.063 UI. The eye loses 0.14 UI at tt and 0.24 UI at ss, more than any margin
the rows leave. Its causes are the gain at 800 MHz (5.02 dB against 7.39 dB at
ss) and, on the DQ that train to a code above 0, the feedback delay above.
The read energy rises by the comparator's doubled tail. The strobe path held:
dqs_idle gave no idle edge and no missed burst edge in the first three mismatch
samples at each of tt, ss and ff (post margin 85 to 181 mV), which were the
ones read.

On the strobe receiver at ss and -40 C, the crossed temperature that the
dqs_edges rows add, y gave 6 of 38 burst edges (``signoff sim
signoff/orgalow.toml dqs_edges --corner ss --at temp=-40``, 2026-12-22). The
schematic with the same devices gives them all (spread 5.2 ps, skew 10.9 ps,
the run's deck by hand on the schematic). With the wiring of either the
loop's nets, or the outputs, or xa and xb taken out of the extracted netlist,
the deck passes again, so the cell sits on an edge there. At 400 uA the
comparator's tail node fell to 40 mV at ss and -40 C, so the tail is in triode
then; at 200 uA it still failed.

The fixes that these point to are the ramps beside their banks, less wiring on
the outputs and xa and xb (for example the input and offset pairs drawn next to
the output devices), and a comparator whose tail keeps its headroom at ss and
-40 C.

Cost of a run on the extracted cell
-----------------------------------

The extracted cell holds 548 transistor fingers, each its own instance, where
the schematic has about 250 instances with their fingers given by nf. The
model's strobe deck took 71 CPU s with the extracted cell against 33 CPU s with
the schematic, both run by hand at tt with the machine under the same load
(2026-12-22), and the lane's CPU per simulated bit doubled (table above). The
CI run at b676927 was stopped after 83 minutes. By then the lane at every
corner, dqs_idle, dqsdelay, vref and zq had run, the model bench and fbdelay
were running, and ctle_tran, the offset rows with their 80 mismatch runs and
dqs_edges had not started. From the sizes of the benches left we estimate
about two and a half hours for the whole run, more than the two that CI
allows. The layout key therefore stays out of
signoff/orgalow.toml, which simulates the schematic (now with its drawn
fingers and no wire loads), and the drawn cell is judged in
signoff/afctle.toml alone.

Joining each device's parallel fingers back into one instance with nf halved
the strobe deck's time, but it changed that deck's result on a cell that sits
on an edge (6 clock edges against 12 at tt), so it was not used.
