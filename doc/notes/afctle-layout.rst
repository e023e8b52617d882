AF-CTLE layout
==============

The DQ AF-CTLE is drawn by layout/afctle.py (``make layout``), which writes
build/gds/afctle.gds with gdstk. The script reads cells/afctle.spice, flattens
it through the private subcircuits (246 devices) and draws every device at the
schematic's own w and l. A device with several fingers may be split into
islands of fewer fingers, since LVS merges parallel devices. The layout is
judged by signoff/afctle.toml, a configuration of kind analog for this one
cell.

.. figure:: ../plots/afctle_layout.png

   The drawn AF-CTLE, capacitors at the bottom, the comparator rows in the
   middle and the CTLE's tails and bias devices at the top
   (doc/plots/afctle_layout.py draws it from the GDS).

Floorplan
---------

The devices sit in ten rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - capacitors
     - the two fd banks (ramp_rise, ramp_fall) and Xcog
   * - logic nfets
     - the fd and select gates, the ramps' other devices, the sense inverters
       and keepers
   * - logic pfets
     - the same gates' pfets and the bank switches
   * - comparator pfets
     - Xkp, Xkq, Xko, Xkm, Xkz, the decision inverters' pfets (Xqb, Xcbf, Xq),
       Xfs, Xy, Xyb, Xrsi, Xpk and the ramps' start devices Xrf.Xa and Xrr.Xa
   * - comparator nfets
     - Xka, Xkb, Xkd, Xkl, Xkr, the same inverters' nfets, the offset pairs,
       Xfs, Xy, Xyb, Xrsi, Xrf.Xd, Xrr.Xd, the offset tail switches (Xpf to
       Xpz), Xkg and the tail Xkt
   * - output nfets
     - the output sinks Xsa, Xsb and Xcn
   * - output pfets
     - the second stage pair Xm2a, Xm2b and the input pair Xm1a, Xm1b
   * - resistors
     - every res_high_po, lying along x, and Xcs beside Xrs
   * - tail pfets
     - both CTLE tails, the bias diode, the offset OTA, the common-mode mirror
       and the reference pfets
   * - bias nfets
     - offset reference and size, common-mode error pair

Each transistor is an island of fingers with its gates joined by a poly bar
below the diffusion. In an island of one source and one drain net, the
sources join on a met1 strap below the fingers and the drains on one above. The split tails (sources alternating with
sa and sb drains) join their sources on a met1 strap above the fingers, the sa
drains on one below the gate bar and the sb drains on a met2 strap across the
bottom of the fingers, so each drain net has one column.
Each gate bar, strap (or strip, in the other islands), resistor head and
capacitor plate goes up on its own met2 column into a channel above its row,
where each net of the row has one met3 track. A row may instead take chosen
nets down into the channel below it, which then serves the row above and the
row below. A net that reaches more than
one row joins on a met4 spine, placed as near the middle of that net's
columns as the spines before it allow. The capacitor row is at the bottom
because the MIM top plates use met4, so no spine may cross it. Xcs is the one
capacitor outside it, and the spines keep clear of it.

The rows are arranged around the feedback loop at fd 0 (outp and outn, kp,
kn, km, c, cbf, q and qb). The comparator pfets lie directly below the
comparator nfets, so that c, kp, kn and km cross one row and one channel
only. The offset pairs sit between the decision inverters and the rest of
the row, so q and qb stay within about 30 um. The ramps' start devices take
their gates from qb and rise_start, and they are placed beside Xfs rather
than in the logic rows, so qb no longer climbs past the logic rows. The
CTLE's output devices have short rows of their own (fingers of 2 to 5 um)
directly above the comparator, and the tall tails (22.5 um fingers) and the
bias devices lie above the resistors. The outputs then reach three channels
spanning about 60 um.

The CTLE's resistors (Xrla, Xrfa, Xr1a and their partners) and Xrs with Xcs
take the three lowest lanes of the resistor row, and their heads go down into
the output pfets' channel. xa and xb then meet Xm1a, Xm2a, Xrfa and Xr1a in
one channel with no spine. The bias resistors lie in the lanes above and go up
as before. The first tail row holds the split tails and one island of Xt2, and
brings sa, sb and s2 down into the resistor row's channel, so these nets cross
the resistor row only. In a channel that serves two rows, the nets that come
only from below take the lowest tracks and those that come only from above the
highest, so a column going down never crosses one going up.

In every channel the loop's nets get the lowest tracks (within their group, in a
shared channel), then the other loaded nets, and a loaded net keeps the track
above its own empty, against coupling. A spine keeps 2.4 um from a loop net's
spine, 1.6 um from another loaded net's and 0.8 um otherwise.
The comparator's fingers are about 2 um (pfets) and 1.5 to 4 um (nfets), so
that these rows stay low.

Every transistor row is closed by a tap ring (ptap around nfets, ntap inside
the nwell around pfets), and the resistors have a ptap ring of their own.
Magic's latch-up rule (a tap within 15 um of every diffusion) holds with the
rings alone.

The fd banks keep the schematic's unit capacitor (2 x 1.5 um). Bit k has 2^k
units on one met3 bottom plate, the five plates are stacked, and one met4
strap joins the top plates of the bank.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Xm1a, Xm1b (input pair)
     - four-finger units, D A B B A D (common centroid, dummies at both ends)
   * - Xt1a, Xt1b (split tails)
     - one island of 60 fingers, drains alternating sa and sb (interdigitated)
   * - Xm2a, Xm2b (second stage)
     - four-finger units, D A B A B A B D
   * - Xoa, Xob (offset OTA)
     - four-finger units, D A B B A D
   * - Xkp, Xkq (comparator loads)
     - two-finger units, D A B B A D
   * - Xka, Xkb (comparator pair, lvt)
     - two-finger units, D A B B A D, lvt dummies
   * - Xsa, Xsb (output sinks)
     - two-finger units, A B B A
   * - Xca, Xcb (common-mode error pair)
     - D A B D
   * - Xdp to Xhn (offset pairs)
     - side by side (Xdp, Xhn, Xdn, Xhp, Xep, Xen), one dummy at each end of
       the group
   * - Xrfa/Xrfb, Xr1a/Xr1b, Xrla/Xrlb
     - on neighbouring lanes, 0.8 um apart in x

A dummy has its gate, source and drain on its own supply, so LVS drops it.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck (sky130A_mr.drc)
     - 0 errors
   * - DRC, Magic's full rules
     - 0 errors
   * - LVS (Magic extraction, compared after merging parallel devices)
     - 246 devices and 19 ports match
   * - area (afctle.area_um2)
     - 47,844 um2 (140.1 x 341.6 um)
   * - wiring capacitance, every Cw of the extracted netlist
     - 3,190 fF
   * - planted fault (tests/faults/afctle-lvs-break.patch)
     - caught by LVS

These come from ``signoff run signoff/afctle.toml --only drc,lvs,pex`` and
``--only faults`` on 2026-12-21, on the layout as committed with this note.

Before it writes the GDS, the script checks its own drawing. Shapes of two
nets on one metal must keep that metal's spacing, and the metal of every net
must come out in one piece through its vias. That check does not model the
licons, which is why the planted fault leaves out a licon. The patch drops
the licon under the gate contact on cm, so the gate of Xca floats.

Parasitics
----------

The extraction is capacitance only (``signoff extract signoff/afctle.toml
afctle``, 2026-12-21). The schematic keeps its estimated wire loads (3 fF on xa, xb, q,
qb and the two ramps, 1 fF on c), since the lane and every bench of the main
configuration still simulate it. LVS compares the layout with the schematic
less those loads (build/lvs/afctle.spice, which ``make layout`` writes), and
the layout script does not draw them. Magic finds far more than those
estimates. The table gives the wiring of the layout before the CTLE's
resistors came down beside the output pfets and of the layout as committed
with this note, both from that command on 2026-12-21 (each figure is the sum
of the net's Cw capacitors in build/extracted/afctle.spice):

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
     - Largest parts now (fF)
   * - outp, outn
     - 52.4, 47.7
     - 48.3, 47.9
     - 12.5 to VSS, 8.5 between them, 6.2 to s2
   * - xa, xb
     - 35.9, 34.8
     - 32.3, 32.6
     - 6 to VSS, 6 to sa or sb, 4.5 between them
   * - sa, sb
     - 90.4, 94.2
     - 53.4, 55.5
     - 13 to 17 to VDD, 10 to ib, 7.9 between them
   * - s2
     - 135.7
     - 142.7
     - 57 to VDD, 45 to ib
   * - c
     - 21.6
     - 21.5
     - 9 to VSS, 7.6 to VDD
   * - kp, kn
     - 26.6, 21.9
     - 26.1, 21.6
     - 11 to VDD, 4 to kt (kp)
   * - km, cbf
     - 13.1, 12.4
     - 12.8, 12.2
     - 7.3 to VSS (km)
   * - q, qb
     - 14.4, 26.1
     - 14.3, 26.0
     - 10 to VSS, 6.4 to VDD (qb)
   * - osf, ose, osh
     - 19.1, 17.3, 19.1
     - 19.1, 17.4, 19.2
     -
   * - ramp_rise, ramp_fall
     - 67.3, 63.5
     - 67.5, 63.2
     - 18 to VSS, 6.8 to the bit-4 plate

Most of it lies in the met2 columns (5 to 15 um each), in the tracks of the
channels and in the spines of nets that reach several rows. The sa-sb
coupling fell from 15.3 to 7.9 fF and sa and sb lost about 37 fF each. Most of
that was in the split tails, whose 15 columns a net ran down into two tracks
82 um long side by side, and in the spines that took both nets down to Xcs in
the capacitor row. xa and xb lost their spine and the track above the
resistors, but their track in the output pfets' channel still runs 51 um,
from the gates of Xm2a (spread over the D A B A B A B D pattern) to the drains
of Xm1a. outp and outn still climb on a 59 um spine from the comparator
nfets' channel, whose 30 tracks they cross, past the output nfets, to the
output pfets' channel, and each has a 44 um track in the comparator's channel
between Xka and the offset pairs. The coupling between outp and s2 lies in
the source and drain strips of Xm2a, whose li and met1 run side by side over
the fingers. The ramps reach the comparator rows from the banks, which
lengthens the fd delays above 0 only, where fb_delay_max sets a floor.

CTLE gain on the extracted netlist
----------------------------------

``signoff sim signoff/orgalow.toml ctle_ac --corner CORNER -j 1``
(2026-12-21) gives, on the extracted AF-CTLE:

.. list-table::
   :header-rows: 1

   * - Layout
     - Corner
     - gain_800_db
     - peak_gain_db
     - f_peak_ghz
   * - before
     - tt, 27 C
     - 5.86
     - 8.39
     - 0.458
   * - before
     - ss, 105 C
     - 4.24
     - 8.82
     - 0.364
   * - now
     - tt, 27 C
     - 5.16
     - 7.35
     - 0.479
   * - now
     - ss, 105 C
     - 3.79
     - 7.86
     - 0.381

The schematic gives 7.23 dB at tt and 7.39 dB at ss. The gain fell although
every CTLE net lost wiring, because sa and sb lost far more than the outputs.
In the differential mode a capacitance from sa to ground adds half its value
across Xcs, so the old wiring (about 75 fF from each node to the rails and
15 fF between them) worked as roughly 50 fF more of Xcs and put the zero
about 40 % lower. With the outputs still loaded by about 48 fF, that
extra zero capacitance made up for part of the lost bandwidth. A kit MIM of
3.5 x 3.5 um added between sa and sb in a copy of the extracted netlist (the
same ngspice deck, run by hand on 2026-12-21) gave 6.06 dB at tt and 4.57 dB
at ss, above the old layout at both corners. A larger Xcs in the schematic
should therefore recover the gain, and the outputs remain the part of the
wiring that the layout still has to cut.

Feedback delay on the extracted netlist
---------------------------------------

The fbdelay bench stops on the settle checks of its sweep group at every
corner on the extracted AF-CTLE, so it gives no figure and fb_delay_min and
fb_delay_max both fail. Its clocked group still prints fd 0 and fd 31, and
those are the figures below. The first run
(``signoff run signoff/afctle.toml``, 2026-12-21, tt, ss and ff) was on a
layout without the comparator rows, whose loop nodes carried c 54 fF, kp
58 fF, q 38 fF, qb 68 fF and outp 81 fF. At tt it read 836 ps rising and
821 ps falling at fd 0. The comparator rows brought that to 647 and 735 ps at
tt, 856 and 874 ps at ss and 519 and 588 ps at ff.

Each step below was run with ``signoff sim signoff/afctle.toml fbdelay
--corner CORNER -j 1`` on 2026-12-21 at ss, and the third row's layout at tt
and ff too. The sixth row's layout builds on the third row's:

.. list-table::
   :header-rows: 1

   * - Layout
     - Corner
     - fd 0, rise / fall
     - fd 31, rise / fall
   * - previous layout, with the comparator rows
     - ss, 105 C
     - 856 / 874 ps
     - 3842 / 3605 ps
   * - comparator pfets below the nfets, ramp start devices beside the decision
       inverters, tails in a row of their own
     - ss, 105 C
     - 775 / 750 ps
     - 3918 / 3679 ps
   * - output devices in short rows of their own, offset pairs beside the
       decision inverters
     - ss, 105 C
     - 744 / 747 ps
     - 3884 / 3634 ps
   * - narrower ring margins, offset tail switches, Xrsi, Xkg and Xpk moved to
       the logic rows
     - ss, 105 C
     - 796 / 790 ps
     - 3929 / 3778 ps
   * - as the row above, tail switches back beside the offset pairs
     - ss, 105 C
     - 739 / 786 ps
     - 3898 / 3713 ps
   * - CTLE resistors and Xcs beside the output pfets, split tails strapped
       (``signoff sim signoff/afctle.toml fbdelay --corner ss -j 2``)
     - ss, 105 C
     - 779 / 766 ps
     - 3903 / 3616 ps
   * - the third row's layout, committed
     - tt, 27 C
     - 602 / 629 ps
     - 2735 / 2458 ps
   * - the third row's layout, committed
     - ff, -40 C
     - 489 / 502 ps
     - 1920 / 1732 ps

The sixth row is the layout committed with this note, which was run at ss
only. It reads 35 and 19 ps slower than the third row although every loop
net lost 0.1 to 0.5 fF, most likely because the CTLE's lower peaking (see
the CTLE gain) slows the offset step at the outputs. The tt and ff rows
belong to the third row's layout. The limit is 500 ps (0.8 UI), and the schematic with its estimated loads
gives about 452 and 411 ps at ss. The layout still misses it at every corner,
by 2 ps at ff (the falling edge) and by about 250 ps at ss. fd 31 stays far
above the 750 ps (1.2 UI) floor of fb_delay_max.
The fourth and fifth steps lowered the wiring of every loop net by 1 to 2 fF
but read slower at ss, so the layout went back to the third row's. Part of
that difference may be the samplers' kicks, which move the middle of an
offset step by up to 40 ps where they land on it (as the fbdelay bench
records), and no run separated that from the layout's own effect.

Where the delay goes was read at ss from the netlist of the second row of
that table. Deleting the 114 wiring capacitors that touch c, kp, kn, km,
cbf, q or qb from the extracted netlist (133 fF in all) and running the same
bench deck in ngspice gave 530 and 575 ps against 775 and 750 ps. The
comparator's own nodes cost 175 to 245 ps, about 1.5 ps a femtofarad, and
even with none of their wiring the loop stays above 500 ps because of the
outputs and the rest.

The channel scheme sets a floor here. Every connection of a loop net climbs
on met2 into a channel shared with 16 to 29 other nets and crosses to the
other row on met4, so each loop net keeps 12 to 25 fF. Meeting the limit
needs either the comparator and the decision inverters drawn as one cell on
local li and met1 (n and p devices facing each other, gates and drains joined
directly, as in a standard cell), which should bring c, kp, kn, km, cbf, q
and qb to a few femtofarads each, or a comparator whose mirrors drive the
real load. Until then the main configuration keeps simulating the schematic,
and the rows stand in signoff/pending.

Signoff judges a row of an analog configuration on the extracted netlist only
when every cell of its bench is drawn. The fbdelay bench also holds sa_latch
and bias_gen, which have no layout, so fb_delay_min and fb_delay_max fail with
"has no layout yet" whatever their values. The values are then judged in the
items fb_delay_min/schematic and fb_delay_max/schematic, which simulate the
extracted AF-CTLE with the schematics of the other two cells.

Design failures on the way
--------------------------

Open top plate in the fd banks
  The met4 strap that joins the top plates of a bank stopped 0.6 um short of
  the pad that takes it down to its column, so ramp_rise and ramp_fall each
  came out in two pieces in the script's own check. The strap now runs up to
  the pad. No tool run saw the open layout.

met3 minimum area
  The first DRC run (``signoff run signoff/afctle.toml --only drc,lvs``,
  2026-12-21) gave 35 KLayout errors (m3.6) and 105 Magic errors (met3.6).
  A net with one column in a row had a track only 0.4 x 0.4 um, which is
  0.16 um2 against 0.24 um2. Every track is now at least 0.7 um long, and the
  next run gave no errors. LVS matched at the first run.

Coupling between the loaded nets
  The first extraction (2026-12-21) gave outp 92 fF, 24 fF of it to outn, xa
  and xb 17 fF to each other and c 14 fF to rstbar. At that point every source
  and drain strip had its own column, neighbouring tracks sat 0.3 um apart and
  spines 0.4 um apart. The straps, the empty track above each loaded net and
  the extra pitch between spines brought those figures to 81 fF, 15 fF, 10 fF
  and 9 fF.

Feedback loop too slow on the extracted netlist
  Described in the sections above. Each step that followed is in the table
  there, with its figures at ss. The fourth step missed: it moved the offset
  tail switches (Xpf to Xpz), Xrsi, Xkg and Xpk to the logic rows and
  narrowed the tap-ring margins. Every loop net lost 1 to 2 fF, but osf, ose
  and osh went from 18 to 19 fF to 37 to 40 fF, and fd 0 at ss went from 744
  and 747 ps to 796 and 790 ps. With the tail switches back beside the offset
  pairs it read 739 and 786 ps, still slower on the falling edge, so the
  committed layout is the third step's. A trial with the comparator pfets drawn upside down above one
  channel shared with the nfets (no met4 between them) was extracted but not
  simulated or committed. The columns of the two rows crossed in x, so the
  track order that kept them apart put c and qb in the middle of a 31 um
  channel, and they came out at 25 and 36 fF rather than 21 and 25 fF.

Split fingers off the grid
  Drawing Xu1 (w 4.95 um) as two fingers of 2.475 um put its licons and
  mcons 2.5 nm off the grid, and the two halves of each contact row snapped
  apart. ``signoff run signoff/afctle.toml --only drc,lvs,pex`` (2026-12-21)
  gave 9 KLayout licon.2, 12 ct.1_b and 3 ct.2 errors and 15 Magic errors,
  all in Xu1. Xu1 is one finger again, and the next run gave no errors. A
  finger width must be a multiple of 10 nm.

Planted fault that the build refused
  The first patch for the LVS fault left out the via2 under the bottom plate of
  Xcs. The script's own check found sb in two pieces and refused to write the
  GDS, so the fault's build would fail and signoff would not count the fault
  as caught. The patch now leaves out a licon, which the script does not model.

CTLE gain lower after the sa and sb wiring was cut
  Moving Xcs beside Xrs and strapping the split tails took sa and sb from
  90 and 94 fF to 53 and 56 fF and the sa-sb coupling from 15.3 to 7.9 fF,
  while outp, outn, xa and xb lost 0 to 4 fF each. gain_800_db fell from 5.86
  to 5.16 dB at tt and from 4.24 to 3.79 dB at ss (``signoff sim
  signoff/orgalow.toml ctle_ac``, 2026-12-21). The old sa and sb wiring had
  worked as part of Xcs. The layout keeps the shorter wiring, because the zero
  should be set by Xcs rather than by the routing, and the fix belongs in the
  schematic (a larger Xcs), as the section on the CTLE gain shows.

