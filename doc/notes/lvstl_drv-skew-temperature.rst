Pad delay skew of the LVSTL driver when slow and cold
=====================================================

At ss with -40 C (1.71 V and 1.14 V, res and cap high) the lvstl bench gave a rise
delay of 564 ps and a fall delay of 488 ps from din to the pad, a skew of 76.6 ps
(0.12 UI), with pad edges of 150 ps rising and 103 ps falling (signoff sim lvstl
--corner ss --at temp=-40, 2026-12-20). The locked corners gave 6.1, -12.2 and
0.6 ps at tt, ss and ff, so the slow corner alone moved by 89 ps between 105 C
and -40 C. A write bit high at the pad came out 0.12 UI short, on top of the
0.025 UI of txser at the same point.

The pull-up leg is an NMOS source follower, so the pad passes its middle (about
0.17 V) only once the gate is a threshold and a little more above it. A rise
therefore crosses late in the gate's edge and a fall early, and a higher
threshold moves the two crossings apart. The unit's NOR drove the gate through a
1.9 um PMOS pair and a 0.42 um NMOS, which took 200 to 300 ps from 20 to 80 %,
and a shift of about 0.1 V in the threshold between 105 C and -40 C became some
60 ps. The PMOS pair also slowed when cold while the NMOS got faster. We read
this from the bench's transient with crossings of xdut.up_n and xdut.xpu0.gate
added (hand runs at ss at both temperatures):

==========================================  ===========  ===========
ps, at ss                                   105 C        -40 C
==========================================  ===========  ===========
up_n falling to gate at mid-supply, rise    184          216
up_n rising to gate at mid-supply, fall     276          235
gate mid-supply to pad middle, rise         77           106
gate mid-supply to pad middle, fall         -28          -36
==========================================  ===========  ===========

Faster gate edges shrink all of these, so we sped them up and re-trimmed. Each
attempt was run as a hand transient of the bench at its found codes, at tt, ss
and ff and the three crossings ss at -40 C, ff at 105 C with 1.71 V and 1.14 V,
and ss with res and cap low:

1. The NOR of each pull-up unit at twice its size (3.8 um and 0.84 um) gave a
   skew of -29 to 8 ps and pad edges of 39 to 83 ps. The pull-up gate now passed
   0.6 V up to 25 ps before the pull-down gate fell through it on a rise, where
   the old cut kept 12 ps or more between them.
2. Holding the pull-up back with a smaller NMOS in the up_n driver (3.5 um before)
   gave -6 to 42 ps at 2.0 um and -21 to 19 ps at 2.8 um. At 2.8 um the pull-up
   gate still passed 0.6 V up to 14 ps before the pull-down gate fell through it.
3. The pull-down turn-off path was made faster as well (down_aoi PMOS 6 um from
   3.6 um, down_buf NMOS 3 um from 1.5 um) and the up_n NMOS set to 2.5 um. The
   skew was then -21 to 20 ps, and the pull-up gate passed 0.6 V 6 to 20 ps after
   the pull-down gate.

The cell now has the third set. signoff sim of the lvstl bench on 2026-12-20 gave
these skews:

================  ======  ======  ======
ps                -40 C   27 C    105 C
================  ======  ======  ======
tt                -3.5    -10.8   -19.2
ss                19.9            -4.4
ff                -21.3           -27.6
ff, 1.71/1.14 V                   -15.0
ss, res/cap low                   -6.6
ff, res/cap high  -20.0
================  ======  ======  ======

The trim sweep and levels are the same as before, and the pad capacitance is
within 1 fF of its old value. Pad edges are now 40 to 85 ps (57 ps rising and
63 ps falling at tt) rather than 73 to 150 ps, and the pre-driver takes 0.419 pJ
a bit at tt against 0.398 pJ. The pull-down now comes on 116 to 229 ps after the
pull-up gate falls through 0.9 V, against 25 to 60 ps before, and the pad has
fallen through the line and the far-end ODT by then. The lane was not run again
after this change.

The own row driver_skew_temperature holds the skew within 0.05 UI (31.25 ps), the
duty-cycle figure of txser, at -40 and 105 C at each corner.
