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

   The drawn AF-CTLE, capacitors at the bottom and resistors at the top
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
       and keepers, Xrsi, the offset tail switches (Xpf, Xpe, Xph, Xpz) and Xkg
   * - logic pfets
     - the same gates' pfets, the bank switches and Xpk
   * - comparator pfets
     - Xkp, Xkq, Xko, Xkm, Xkz, the decision inverters' pfets (Xqb, Xcbf, Xq),
       Xfs, Xy, Xyb and the ramps' start devices Xrf.Xa and Xrr.Xa
   * - comparator nfets
     - Xka, Xkb, Xkd, Xkl, Xkr, the same inverters' nfets, the offset pairs,
       Xfs, Xy, Xyb, Xrf.Xd, Xrr.Xd and the tail Xkt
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
the row, so q and qb stay within about 25 um. The ramps' start devices take
their gates from qb and rise_start, and they are placed beside Xfs rather
than in the logic rows, so qb no longer climbs past the logic rows. The
CTLE's output devices have short rows of their own (fingers of 2.5 to 5 um)
directly above the comparator, and the tall tails (22.5 um fingers) and the
bias devices lie above the resistors. The outputs then reach four rows
spanning about 90 um rather than 160 um.

In every channel the loop's nets get the lowest tracks, then the other loaded
nets, and a loaded net keeps the track above its own empty, against coupling.
The comparator's fingers are about 2 um (pfets) and 1.5 to 4 um (nfets), so
that these rows stay low. The tap rings sit 0.5 um below the gate contacts
and 0.75 um above the drain straps, and a channel starts 0.5 um above its
row's ring.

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
     - 47,499 um2 (144.5 x 328.8 um)
   * - wiring capacitance (afctle.wiring_fF)
     - 3,294 fF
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
estimates:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
     - Largest parts
   * - outp, outn
     - 71, 65
     - 17.5 to VSS, 15 between them, 9 to s2
   * - xa, xb
     - 46, 46
     - 8.5 between them
   * - sa, sb
     - 77, 80
     - 10 between them
   * - s2
     - 108
     - 41 to VDD, 30 to ib
   * - c
     - 21
     - 8 to VSS, 7 to VDD
   * - kp, kn
     - 23, 20
     -
   * - q, qb
     - 20, 58
     - 24 to VSS, 10 to VDD (qb)
   * - ramp_rise, ramp_fall
     - 56, 53
     - 17 to VSS, 7 to the bit-4 plate

Most of it lies in the met2 columns and in the tracks and spines of nets that
reach several rows. Rows hold one kind of device, so the CTLE's output nodes
reach four of them (analog pfets, analog nfets, comparator nfets and
resistors). The met4 strap that joins a bank's top plates also crosses its
bottom plates between the units, which is where the 7 fF to the bit-4 plate
comes from.

Feedback delay on the extracted netlist
---------------------------------------

The whole configuration (``signoff run signoff/afctle.toml``, 2026-12-21, tt,
ss and ff) first ran on an earlier layout of this note's floorplan but
without the comparator rows. Its loop nodes carried c 54 fF, kp 58 fF, kn 50 fF,
q 38 fF, qb 68 fF, outp 81 fF and outn 77 fF. The fbdelay bench gave no figure
at any corner, so fb_delay_min and fb_delay_max both fail. At every corner
the bench stopped on its own checks (59 error lines at tt, 76 at ss and 47 at
ff), and those read at tt are the sweep group's settle checks. At tt the
clocked group measured 836 ps rising and 821 ps falling at fd 0, 1.34 and 1.31 UI against the 0.8 UI limit, and 2.82 and 2.72 ns at
fd 31. The decision node c is charged by the comparator's output mirrors, so
its 54 fF of wiring against the 1 fF estimate is the likeliest main cause.

The comparator rows (with fingers of about 4 um, so that they stay low),
moving Xfs, Xy and Xyb beside them, and the resistor moves below brought c to
21 fF, kp to 23 fF, kn to 20 fF, q to 20 fF, qb to 58 fF and outp to 71 fF.
On the committed layout (``signoff run signoff/afctle.toml``, 2026-12-21,
with the fbdelay bench of the design note "fbdelay: every fd code on both
edges") the bench still stops on its settle checks at every corner, and its
clocked group reads:

===========  ==================  ==================
corner       fd 0, rise / fall   fd 31, rise / fall
===========  ==================  ==================
tt, 27 C     647 / 735 ps        2702 / 2155 ps
ss, 105 C    856 / 874 ps        3842 / 3605 ps
ff, -40 C    519 / 588 ps        1915 / 1593 ps
===========  ==================  ==================

fd 0 is 0.83 to 1.40 UI against at most 0.8, where the schematic with its
estimated loads gives 0.46 to 0.72 UI, and the falling decision is now slower
than the rising one at fd 0 and faster at fd 31. The loop has to be drawn
far tighter, with the CTLE's output devices, the comparator and the decision
inverters together on local wiring, or the comparator's mirrors have to drive
the real load. Until then the main configuration keeps simulating the
schematic, and the rows stand in signoff/pending.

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
  Described in the section above. The fix so far is the comparator rows, and
  Xrla now lies beside Xrfa so that outp's track in the resistor row is 18 um
  rather than 64 um. A layout that groups the CTLE's output devices, the
  comparator and the decision path in one block would take outp, c and qb
  further down. Each of those nets now reaches three or four rows.

Planted fault that the build refused
  The first patch for the LVS fault left out the via2 under the bottom plate of
  Xcs. The script's own check found sb in two pieces and refused to write the
  GDS, so the fault's build would fail and signoff would not count the fault
  as caught. The patch now leaves out a licon, which the script does not model.
