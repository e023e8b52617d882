AF-CTLE layout
==============

The DQ AF-CTLE is drawn by layout/afctle.py (``make layout``), which writes
build/gds/afctle.gds with gdstk. The script reads cells/afctle.spice, flattens
it through the private subcircuits (246 devices) and draws every device with
the schematic's own w, l and fingers (nf), since the kit bins its models by
finger width. A device may be split into islands that share its fingers, since
LVS merges parallel devices. The layout is
judged by signoff/afctle.toml, a configuration of kind analog for this one
cell.

.. figure:: ../plots/afctle_layout.png

   The drawn AF-CTLE, capacitors at the bottom, the loop rows in the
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
     - the same gates' pfets, the bank switches, Xpk, the pfet of Xrsi and
       Xrr.Xa
   * - loop pfets
     - Xkz, Xkp, Xkq, Xkm, Xko and the pfets of Xqb, Xcbf, Xq, Xy, Xyb, Xfs
       and Xrf.Xa
   * - loop nfets
     - Xka, Xkb, Xkd, Xkl, Xkr, the nfets of the same inverters, Xrf.Xd, the
       offset pairs, the offset tail switches (Xpf to Xpz), the nfet of Xrsi,
       Xrr.Xd, Xkg and the tail Xkt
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

The feedback loop at fd 0 (kp, kn, km, c, cbf, q and qb) lies in the two
loop rows, which face each other across one channel of their own. Every pfet
sits directly below the nfet it works with: the units of Xkp and Xkq below
those of Xka and Xkb, Xkm below Xkd, Xko below Xkl and Xkr, and each
inverter's pfet below its nfet. The columns of the loop's nets go up from the
pfets and down from the nfets into that channel, so a loop net never climbs a
spine or crosses another row's channel. The channel has three lanes, and nets
that follow one another along x share a lane:

.. list-table::
   :header-rows: 1

   * - Lane
     - Nets, left to right
   * - lowest
     - kp, c, cbf, q
   * - middle
     - kn, y, yb
   * - highest
     - km, qb

km must lie above kp and kn, because the gate columns of Xkm and Xko lie
under those of Xkd and Xkl. The channel reaches over both tap rings, so the
50 columns between the rows are 0.6 to 5.9 um long, the longest crossing an
nfet from its drain strap. Where a column from each row of one
net meets its partner nearly in line, their met2 is bridged on the track and
one via2 serves both, since two would make an oversized cut. The supply
strips, straps and dummy gates of the loop rows drop onto their tap rings on
met1 and need no column. Every other net of the loop pfets (VDD, rstb,
rise_start and ramp_fall) goes down to the logic pfets' channel and every
other net of the loop nfets up to its own channel, so the loop's channel
holds the loop, y and yb only. Xyb sits beside Xy, so y and yb never leave
that channel.

Along x the loop rows run from Xkz and the comparator pair through the
mirrors (Xkm below Xkd, Xko below Xkl) to the decision inverters (Xqb, Xcbf,
Xq), then Xy, Xyb, Xfs and Xrf.Xa with their nfets, and the offset pairs. The
tail switches, Xkg and the tail Xkt fill the rest of the loop nfets, whose
channel takes outp, outn, kt and the offset tails directly below the output
nfets. The outputs then reach three channels spanning about 42 um.

The CTLE's resistors (Xrla, Xrfa, Xr1a and their partners) and Xrs with Xcs
take the three lowest lanes of the resistor row, and their heads go down into
the output pfets' channel. xa and xb then meet Xm1a, Xm2a, Xrfa and Xr1a in
one channel with no spine. The bias resistors lie in the lanes above and go up
as before. The first tail row holds the split tails and one island of Xt2, and
brings sa, sb and s2 down into the resistor row's channel, so these nets cross
the resistor row only. In a channel that serves two rows, the nets that come
only from below take the lowest tracks and those that come only from above the
highest, so a column going down never crosses one going up.

In every other channel the loop's nets get the lowest tracks (within their
group, in a shared channel), then the other loaded nets, and a loaded net keeps the track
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
     - two-finger units, D A B B A D, each below its unit of the pair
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
     - 52,148 um2 (170.4 x 306.1 um)
   * - wiring capacitance, every Cw of the extracted netlist
     - 3,223 fF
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
afctle``, 2026-12-21). The schematic carried estimated wire loads until then
(3 fF on xa, xb, q, qb and the two ramps, 1 fF on c). Magic finds far more,
so the schematic now carries none, and LVS compares the layout with the
schematic as it stands. The table gives the wiring of the layout with the comparator rows
(the two rows that held the loop before, with every loop net climbing into a
shared channel) and of the layout with the loop rows, as committed with this
note, both from that command on 2026-12-21 (each figure is the sum of the
net's Cw capacitors in build/extracted/afctle.spice):

.. list-table::
   :header-rows: 1

   * - Net
     - Comparator rows (fF)
     - Loop rows (fF)
     - Largest parts now (fF)
   * - outp, outn
     - 48.3, 47.9
     - 44.5, 43.8
     - 11.4 to VSS, 8.9 between them, 6.2 to s2
   * - xa, xb
     - 32.3, 32.6
     - 32.4, 32.5
     - 6 to VSS, 6 to sa or sb, 4.5 between them
   * - sa, sb
     - 54.5, 57.1
     - 55.6, 56.4
     - 13 to 17 to VDD, 10 to ib, 8.5 between them
   * - coupling of sa to sb
     - 9.1
     - 8.5
     -
   * - s2
     - 142.8
     - 143.8
     - 57 to VDD, 45 to ib
   * - c
     - 21.8
     - 10.7
     - 5.5 to VDD, 2.9 to VSS, 0.7 to qb
   * - kp, kn
     - 26.1, 21.6
     - 13.0, 10.2
     - 6.5 to VDD, 2.1 between them
   * - km, cbf
     - 12.8, 12.7
     - 5.6, 3.7
     - 2.7 to VSS (km)
   * - q, qb
     - 14.4, 26.1
     - 6.2, 13.2
     - 4.7 to VSS, 3.9 to VDD, 1.4 between them
   * - y, yb
     - 26.9, 17.5
     - 3.7, 2.0
     -
   * - osf, ose, osh
     - 19.1, 17.4, 19.2
     - 9.9, 8.5, 11.4
     - 2.3 between osf and osh
   * - rise_start
     - 27.5
     - 30.5
     - 9.6 to VDD, 4.5 to rstbar
   * - ramp_rise, ramp_fall
     - 67.4, 63.2
     - 53.5, 73.0
     - 20 to VSS, 22 to VDD (ramp_fall)

Every net of the loop lost half its wiring or more, and y and yb, which now
stay in the loop's channel, lost nearly all of it. What remains of c is spread
about evenly over the devices' own poly gate bars, their li and met1 strips,
straps and contact pads, and the columns and lanes between the loop rows.
Magic's area and perimeter coefficients for the kit, applied by hand to the
drawn shapes (2026-12-21), put about 1.8 fF of c in poly, 3.2 fF in li and
met1 and 2.7 fF in met2 and met3, and 2.3, 2.3 and 4.6 fF of qb, with the
rest in coupling. The gate bars and strips come with the
fingers that the schematic gives Xko (8), Xqb (4) and Xkl (2), so a layout
of this kind leaves c near 10 fF. ramp_fall gained 10 fF because Xrf.Xa now
takes it down from the loop rows into the logic pfets' channel, which
lengthens the fd delays above 0 only. outp and outn lost 4 fF each, mostly
on their spine, which now runs 42 um rather than 59 um. The coupling between
outp and s2 still lies in the source and drain strips of Xm2a.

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
   * - sa and sb over several rows
     - tt, 27 C
     - 5.86
     - 8.39
     - 0.458
   * - sa and sb over several rows
     - ss, 105 C
     - 4.24
     - 8.82
     - 0.364
   * - comparator rows
     - tt, 27 C
     - 5.16
     - 7.35
     - 0.479
   * - comparator rows
     - ss, 105 C
     - 3.79
     - 7.86
     - 0.381
   * - comparator rows, Xcs at 7 x 7 um
     - tt, 27 C
     - 6.10
     - 7.74
     - 0.502
   * - comparator rows, Xcs at 7 x 7 um
     - ss, 105 C
     - 4.93
     - 8.13
     - 0.417
   * - loop rows, Xcs at 7 x 7 um
     - tt, 27 C
     - 6.03
     - 7.44
     - 0.502
   * - loop rows, Xcs at 7 x 7 um
     - ss, 105 C
     - 5.02
     - 7.84
     - 0.417

The schematic gives 7.23 dB at tt and 7.39 dB at ss. The first fall came when
sa and sb lost far more wiring than the outputs. In the differential mode a
capacitance from sa to ground adds half its value across Xcs, so the old
wiring (about 75 fF from each node to the rails and 15 fF between them) worked
as roughly 50 fF more of Xcs and put the zero about 40 % lower. The larger Xcs
in the schematic gave that back.

The loop rows read 0.09 dB higher at ss but 0.07 dB lower at tt, although
outp and outn lost 4 fF each. In the AC analysis the comparator and the
decision inverters sit at their operating point as linear amplifiers, so any
coupling from c, q or qb back onto outp and outn acts as feedback. The
comparator rows coupled 2.0 fF from qb to outn, 0.9 fF from q to outp and
0.7 fF from c to outp. The loop rows couple 0.4 fF or less. With those three
capacitors added back to the loop rows' netlist (the same ngspice deck at tt,
run by hand on 2026-12-21) the gain read 6.51 dB. The layout keeps the lower
coupling, since in operation a decision swings those nodes rail to rail and
would kick the CTLE's outputs.

Feedback delay on the extracted netlist
---------------------------------------

On the extracted AF-CTLE the fbdelay bench gives no figure, so fb_delay_min
and fb_delay_max both fail. In the CI run at d948e0b (2026-12-22) it stopped
at ss on the settle checks of its sweep group, and at tt and ff signoff's
30-minute bench time-out ended ngspice (exit code -9) before it finished.
The cause of the time-out was not separated; the extracted cell's cost
(design review A7) and the main configuration running beside it are the
likely ones. The time-out was not raised: in the CI run at b676927 the sweep
stopped on its settle checks at every corner, so a longer run is not
expected to give a figure before fd 1 is mended (design review A6). Where
the deck runs to its end, its clocked group prints fd 0 and fd 31, and those
are the figures below. The first run (``signoff run signoff/afctle.toml``,
2026-12-21, tt, ss and ff) was on a layout without the comparator rows,
whose loop nodes carried c 54 fF, kp 58 fF, q 38 fF, qb 68 fF and outp 81
fF. At tt it read 836 ps rising and 821 ps falling at fd 0. The comparator
rows brought that to 647 and 735 ps at tt, 856 and 874 ps at ss and 519 and
588 ps at ff.

Each step below was run with ``signoff sim signoff/afctle.toml fbdelay
--corner CORNER -j 1`` on 2026-12-21 at ss, and the third row's layout at tt
and ff too. The sixth row's layout builds on the third row's, and the seventh
is the layout committed with this note:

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
   * - loop rows around one channel of their own, with the comparator's tail at
       400 uA, the stronger cbf inverter and Xcs at 7 x 7 um
       (``signoff sim signoff/afctle.toml fbdelay --corner ss -j 2``)
     - ss, 105 C
     - 518 / 603 ps
     - 3649 / 3458 ps
   * - the third row's layout, committed
     - tt, 27 C
     - 602 / 629 ps
     - 2735 / 2458 ps
   * - the third row's layout, committed
     - ff, -40 C
     - 489 / 502 ps
     - 1920 / 1732 ps

The sixth row was run at ss only. It reads 35 and 19 ps slower than the
third row although every loop net lost 0.1 to 0.5 fF, most likely because the
CTLE's lower peaking (see the CTLE gain) slows the offset step at the outputs.
The loop rows, also run at ss only, take 261 ps off the rising step and
163 ps off the falling one. The tt and ff rows belong to the third row's
layout, and the loop rows were not run at tt or ff. The limit is 500 ps
(0.8 UI), and the schematic with its old estimated loads gave 453 and 409 ps
at ss and 1.71 V (a copy of the bench's clocked group run by hand, note "Block
benches at the nominal supply"). The loop rows still miss it at ss, by 18 ps on the rising step
and 103 ps on the falling one. fd 31 stays far above the 750 ps (1.2 UI)
floor of fb_delay_max.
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

With the comparator rows every connection of a loop net climbed on met2 into
a channel shared with 16 to 29 other nets and crossed to the other row on
met4, so each loop net kept 12 to 26 fF. The loop rows halve that, and what
is left lies as much in the devices' own gate bars and strips as in the
wiring between them (see the parasitics). Gates and drains joined on poly and
li across a narrow gap, as in a standard cell, should save most of the
columns and lanes, about 3 fF on c and 5 fF on qb by the estimate there. The
falling step is the slower one by 85 ps, and no run separated its cause. A
comparator whose mirrors drive the real load remains the other way to the
limit. The rows stand in signoff/pending. The main configuration still
simulates the schematic, for the reason given in the design note "The drawn
AF-CTLE in the lane".

Signoff judges a row of an analog configuration on the extracted netlist only
when every cell of its bench is drawn. The fbdelay bench also holds sa_latch
and bias_gen, which have no layout, so fb_delay_min and fb_delay_max fail with
"has no layout yet" whatever their values. The values are then judged in the
items fb_delay_min/schematic and fb_delay_max/schematic, which simulate the
extracted AF-CTLE with the schematics of the other two cells.

Strobe receiver on the extracted netlist
----------------------------------------

The strobe receiver is the same cell with pol low, where the hold pairs
(Xhp, Xhn) keep the last decision, so its duty cycle shows the loop's speed
directly. The dqs_front deck of the lane's model bench was run by hand
(ngspice, 2026-12-21) with the extracted AF-CTLE in place of the schematic, at
ss (105 C) and tt (27 C), and the half periods of y were read from its
output. The strobe toggles every 625 ps and the deck expects 12 clock edges.

.. list-table::
   :header-rows: 1

   * - Layout
     - Corner
     - Clock edges
     - Half periods of y (ps)
   * - comparator rows
     - ss, 105 C
     - 7
     - 94 to 1109, collapsing from the fourth
   * - comparator rows
     - tt, 27 C
     - 12
     - 474 to 773
   * - loop rows
     - ss, 105 C
     - 12
     - 583 to 702
   * - loop rows
     - tt, 27 C
     - 12
     - 590 to 706

With the loop rows every half period after the first lies within 625 +- 50 ps
at both corners. The first reads 702 ps at ss and 706 ps at tt. It does not
come from this wiring: with every loop net, outp and outn scaled to half their
extracted wiring in the same deck at ss, the first half period read 720 ps
and the others 593 to 686 ps.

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
  there, with its figures at ss. The loop rows brought fd 0 at ss to 518 ps
  rising and 603 ps falling, which still misses the 500 ps limit. The fourth step missed: it moved the offset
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

Oversized via2 where the loop rows meet
  The first run on the facing loop rows (``signoff run signoff/afctle.toml
  --only drc,lvs,pex``, 2026-12-21) gave 12 KLayout via2.1a_b errors. The
  drain columns of a comparator unit and its load stood 0.03 um apart, each
  with its own via2, and the two cuts merged into one 0.23 um long. One via2
  now serves both, with their met2 bridged on the track, and the next run
  gave no errors.

Crossing columns in the logic pfets' channel
  Taking the loop pfets' other nets down to the logic pfets' channel first set
  their VDD columns nearly in line with the logic pfets' own, and the bridge
  between two of them came 0.1 um from the ramp_fall column of Xrf.Xa, which
  the script's own check refused. The loop rows' supply strips now drop onto
  their rings, so VDD leaves those rows by the ring alone. The ramp_fall
  column still came down 0.1 um from a VDD column of the logic pfets, so Xrf
  moved 0.3 um right. No tool run saw the failing layouts.

CTLE gain at tt below the comparator rows
  gain_800_db read 6.03 dB at tt against 6.10 dB with the comparator rows
  (``signoff sim signoff/orgalow.toml ctle_ac --corner tt -j 1``,
  2026-12-21), while ss rose from 4.93 to 5.02 dB. The cause is the coupling
  from qb, q and c onto the outputs that the loop rows no longer have (see
  the CTLE gain), which the AC analysis counts as gain through the
  linearised comparator. The layout keeps the lower coupling.

