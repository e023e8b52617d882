AF-CTLE loop comparator
=======================

The loop comparator is an lvt NMOS pair (W 6, L 0.18) on the CTLE outputs,
working into two PMOS diode loads. Xko copies the outp side's load current
into c at twice its size, and Xkm with the NMOS mirror Xkd and Xkl copies the
outn side's current into c as a pull-down, also at twice its size. Both pair
drains stay one diode drop below VDD whatever the decision, so the tail node kt
only follows the higher of the two outputs. The tail Xkt carries 200 uA from
its own diode Xkg, which takes 10 uA from the offset reference's PMOS diode.
At 1.25 uA/um and L 0.5 it runs near weak inversion, with a vdsat of about
60 mV at ss and -40 C.

The headroom is tightest at ss and -40 C on the strobe. The hold offset pulls
the output common mode down to 0.86 V in the idle and about 0.80 V in the
burst, and the pair's VGS at 100 uA each is 0.77 V there (hand DC runs of the
devices). That leaves kt about 0.1 V at the crossings, over the tail's 60 mV.
The tail's wide drain also loads kt, which smooths its dips at each
crossing.

The mirror-loaded comparator
----------------------------

The earlier comparator was a mirror-loaded pair with c on the outn side, and
its tail (W 40, L 1, 200 uA) hung from nos, the gate of the offset sinks and of
the common-mode loop's tail. Whenever c was low the pair device on that side
pulled kt down with it. Through the DQS idle (y low, so c low) a hand DC run of
the cell at ss and -40 C put kt at 20 mV, and the tail carried 43 uA instead of
200 uA. At the trip itself kt sat at 0.07 to 0.12 V against a vdsat of 0.15 V,
so the trip followed the output common mode. Each swing of kt also coupled
through the tail's 40 um2 gate into nos, which moved by 15 mV at every strobe
edge and drifted back over about 10 ns after the idle. The offset current, and
with it the hold offset, moved with nos. Both show in the first edges of a
burst. At ss and -40 C the first preamble edge came 68 ps early, the first
data edges came 34 ps (fall) and 45 ps (rise) late, and the rises took about
six edges to settle.

The dqs_edges bench measures this. It drives the strobe from the DRAM side
through the same line, pads and ODT as dqs_idle, after 20 ns of idle at 0 V,
with a 2 tCK preamble, 32 data edges and the postamble, and no noise. y drives
dqs_dly at code 64, whose clocks drive two samplers. Every edge of y is timed
from the pads' differential zero crossing. The rows ask at most 35 ps of spread
(any data edge against the settled delay of its direction) and a settled
rise-to-fall skew within 30 ps. The bench printed tail_headroom_mv as the
lowest v(kt) less the tail's vdsat, read from the device, from 2 ns to the end
of the postamble. The drawn cell's devices are renumbered, so since the
extracted view went into the lane it prints tail_node_min_mv, the lowest
v(kt) alone.

Results
-------

Figures from ``signoff sim signoff/orgalow.toml dqs_edges --corner tt,ss,ff
--at temp=-40,105``, 2026-12-21, on the cell before the change (run
before_edges) and on the committed cell (run final, with every other bench in
this note). Delays are in ps, headroom in mV.

=======  =====  ======  ======  =====  =====  ======  ========
Corner   Temp   spread  skew    first  rise   fall    headroom
=======  =====  ======  ======  =====  =====  ======  ========
before
---------------------------------------------------------------
tt       -40 C  31.2    -42.1   31.2   429.1  471.2   -143.2
tt       105 C  6.8     -62.2   2.1    420.2  482.4   -153.0
ss       -40 C  45.2    -21.7   34.4   549.4  571.1   -143.9
ss       105 C  11.8    -46.8   2.6    514.9  561.7   -174.2
ff       -40 C  15.7    -42.2   15.7   347.6  389.8   -135.3
ff       105 C  2.0     -67.6   0.5    352.4  420.0   -123.3
after
---------------------------------------------------------------
tt       -40 C  5.1     -5.4    5.1    492.6  498.0   97.1
tt       105 C  0.7     4.3     0.0    503.9  499.6   199.7
ss       -40 C  8.9     -8.4    8.9    589.8  598.1   30.5
ss       105 C  1.6     -1.2    1.6    586.9  588.1   123.5
ff       -40 C  1.8     2.9     1.7    405.7  402.8   159.6
ff       105 C  0.7     14.8    -0.6   432.0  417.3   281.4
=======  =====  ======  ======  =====  =====  ======  ========

The settled means differ from the four edges before them by at most 1.4 ps
before and 0.35 ps after. The settled delays of y moved by -3 to +80 ps,
which the DQS delay training absorbs. One run of the bench took 17.6 CPU seconds at ss and -40 C
and 21.4 at tt and -40 C.

The DQ loop is a little slower. fbdelay's min_ui went from 0.641 to 0.723 at
ss and 105 C (limit 0.8), and max_ui from 1.382 to 1.400 at ff and -40 C
(limit 1.2). The CTLE's peaking rose by 0.5 to 0.8 dB, because the pair's
drains no longer swing and the pair no longer puts a Miller load on outn, and
the cell draws 0.25 to 0.5 mA more. Figures of ``signoff sim`` of ctle_ac at
each corner, before (run ac_before) and after (run final):

=======  ============  ============  ============  ============  ========  ========
Corner   DC gain (dB)  DC gain (dB)  Peaking (dB)  Peaking (dB)  IDD (mA)  IDD (mA)
         before        after         before        after         before    after
=======  ============  ============  ============  ============  ========  ========
tt       0.60          0.60          5.82          6.58          1.30      1.66
ss       0.27          0.27          6.43          6.95          1.21      1.44
ff       0.80          0.80          4.86          5.71          1.46      1.95
=======  ============  ============  ============  ============  ========  ========

Cuts that missed
----------------

Each cut was run with ``signoff sim`` of dqs_edges and fbdelay at ss, or as a
hand run of those decks from a signoff run folder with the cell swapped
(ngspice, 2026-12-21).

1. Diode loads of W 4, L 0.25 with a 100 uA tail (runs edges_try2 and
   fb_e2). At ss and -40 C the loads' VSG put the pair's drains at 0.27 to
   0.6 V, so the pair itself sat in triode. The skew was -121 ps at ss and
   -40 C, and min_ui 0.84 and 0.94 at ss and -40 and 105 C.
2. lvt PMOS loads (W 4, L 0.35) with a 100 uA tail. The strobe was fine
   (spread 7.8 ps, skew -8.1 ps at ss and -40 C), but min_ui was 0.829 at ss
   and 105 C in a hand run. With 200 uA and output devices twice the loads it
   was 0.680, and the tail still kept 37 mV of headroom at ss and -40 C, more
   than the DC estimate. The NMOS mirror at L 0.15 then left c's balance
   0.2 V below the trip of Xqb at ff, about +20 mV of offset in a hand DC run.
   At L 0.35 the mirror fixes that, but with the lvt loads min_ui rose to
   0.749 at ss and 105 C even in a hand run that left out the drain areas, so
   the loads became regular PMOS of W 8, L 0.15.
3. With those loads and the decision inverters as they were, the skew was -43
   and -44 ps at ss and -40 and 105 C (run edges_d7 and a hand run). The trip
   of Xqb at ss and -40 C is 0.74 V, below c's balance, so qb rose late after
   a falling c. Xqb's PMOS went from W 6 to W 8, which raises its trip to 0.75
   to 0.95 V and speeds qb's rise, and afctle_inv2's NMOS from W 1 to W 1.5,
   which brought the skew to -8.4 and -1.2 ps.
4. The NMOS mirror at L 0.5 held the decision offset within 1.5 mV from -40
   to 105 C at each corner, but min_ui rose to 0.778 at ss and 105 C in a hand
   run, too close to the row. The mirror stays at L 0.35 (see "AF-CTLE offset
   over corners and temperature").

The strobe swing
----------------

dqs_idle drove the strobe with a fixed 1.1 V source, which is VDDQ/3 at the
pad only at VDDQ = 1.2 V. The source is now 1.1/1.2 of VDDQ, as in dqs_edges.
On the cell before the change, the post margin at ss moved from 86.4 to
93.9 mV at -40 C and from 75.8 to 82.0 mV at 105 C (run before_idle_temps
against the CI run of 2026-12-20). With the new comparator the dqs_idle runs
of run final give the figures below, and one run takes 20.3 CPU seconds at ss
and -40 C.

=======  =====  =====  ============  ==============  ==============  ==========
Corner   Temp   edges  missed_edges  idle_margin_mv  post_margin_mv  y_delay_ps
=======  =====  =====  ============  ==============  ==============  ==========
tt       -40 C  0      0             246.4           175.1           675
tt       105 C  0      0             223.4           155.3           685
ss       -40 C  0      0             231.8           132.3           775
ss       105 C  0      0             204.3           104.2           765
ff       -40 C  0      0             262.6           233.2           605
ff       105 C  0      0             238.2           208.5           625
=======  =====  =====  ============  ==============  ==============  ==========
