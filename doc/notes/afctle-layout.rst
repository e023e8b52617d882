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
     - the two fd banks (ramp_rise, ramp_fall), Xcs and Xcog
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
     - every res_high_po, lying along x
   * - tail pfets
     - both CTLE tails, the bias diode, the offset OTA, the common-mode mirror
       and the reference pfets
   * - bias nfets
     - offset reference and size, common-mode error pair

Each transistor is an island of fingers with its gates joined by a poly bar
below the diffusion. In an island of one source and one drain net, the
sources join on a met1 strap below the fingers and the drains on one above.
Each gate bar, strap (or strip, in the other islands), resistor head and
capacitor plate goes up on its own met2 column into a channel above its row,
where each net of the row has one met3 track. A net that reaches more than
one row joins on a met4 spine, placed as near the middle of that net's
columns as the spines before it allow. The capacitor row is at the bottom
because the MIM top plates use met4, so no spine may cross it.

The rows are arranged around the feedback loop at fd 0 (outp and outn, kp,
kn, km, c, cbf, q and qb). The comparator pfets lie directly below the
comparator nfets, so that c, kp, kn and km cross one row and one channel
only. The offset pairs sit between the decision inverters and the rest of
the row, so q and qb stay within about 30 um. The ramps' start devices take
their gates from qb and rise_start, and they are placed beside Xfs rather
than in the logic rows, so qb no longer climbs past the logic rows. The
CTLE's output devices have short rows of their own (fingers of 2 to 5 um)
directly above the comparator, and the tall tails (22.5 um fingers) and the
bias devices lie above the resistors. The outputs then reach four rows
spanning about 90 um rather than 160 um.

In every channel the loop's nets get the lowest tracks, then the other loaded
nets, and a loaded net keeps the track above its own empty, against coupling.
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
     - one island of 12 fingers, drains alternating sa and sb (interdigitated)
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
     - 46,758 um2 (139.5 x 335.2 um)
   * - wiring capacitance (afctle.wiring_fF)
     - 3,180 fF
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
estimates. The table gives the wiring of the layout before the loop was
drawn tighter and of the layout as committed with this note, both from that
command on 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
     - Largest parts now (fF)
   * - outp, outn
     - 71, 65
     - 52, 47
     - 15 to VSS, 8 between them, 8 to s2
   * - c
     - 21
     - 21
     - 9 to VSS, 7 to VDD
   * - kp, kn
     - 23, 20
     - 25, 21
     - 10 to VDD, 4 to kt (kp)
   * - km, cbf
     - 17, 13
     - 13, 12
     - 7 to VSS (km)
   * - q, qb
     - 20, 58
     - 14, 25
     - 11 to VSS, 6 to VDD (qb)
   * - rise_start
     - 44
     - 28
     -
   * - osf, ose, osh
     - 14, 14, 13
     - 19, 18, 19
     -
   * - ramp_rise, ramp_fall
     - 56, 53
     - 67, 63
     - 19 to VSS, 7 to the bit-4 plate
   * - xa, xb
     - 47, 46
     - 36, 35
     - 9 to VSS, 6 between them
   * - sa, sb
     - 77, 80
     - 85, 87
     - 20 between them
   * - s2
     - 108
     - 103
     - 39 to VDD, 30 to ib

Most of it lies in the met2 columns (5 to 15 um each), in the tracks of the
channels and in the spines of nets that reach several rows. In the
comparator's two rows the loop's nets still have 4 to 10 columns each, and
the rows' channels are 18 and 29 um tall (17 and 30 tracks). The coupling between outp and s2
lies in the source and drain strips of Xm2a, whose li and met1 run side by
side over the fingers. The ramps gained 10 fF because their start devices
now sit in the comparator rows, so each ramp reaches those rows from the
banks. This lengthens the fd delays above 0 only, where fb_delay_max sets a
floor. The sa-sb coupling doubled, because Xm1a and Xm1b and the split tails
now lie near x = 50 um while Xrs and Xcs stay near x = 90 to 120 um, so
their tracks in the resistor and capacitor rows run side by side for 40 to
70 um. It adds 20 fF in parallel with the 75 fF of Xcs and moves the CTLE's
zero down. The met4 strap that joins a bank's top plates also crosses its
bottom plates between the units, which is where the 7 fF to the bit-4 plate
comes from.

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
--corner CORNER -j 1`` on 2026-12-21 at ss, and the committed layout at tt
and ff too. The committed layout is the third row's, and its extracted
netlist is the same as that run's:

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
   * - the third row's layout, committed
     - tt, 27 C
     - 602 / 629 ps
     - 2735 / 2458 ps
   * - the third row's layout, committed
     - ff, -40 C
     - 489 / 502 ps
     - 1920 / 1732 ps

The limit is 500 ps (0.8 UI), and the schematic with its estimated loads
gives about 452 and 411 ps at ss. The layout still misses it at every corner,
by 2 ps at ff (the falling edge) and by about 250 ps at ss. fd 31 stays far
above the 750 ps (1.2 UI) floor of fb_delay_max.
The last two steps lowered the wiring of every loop net by 1 to 2 fF but read
slower at ss, so the committed layout goes back to the third row's. Part of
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
