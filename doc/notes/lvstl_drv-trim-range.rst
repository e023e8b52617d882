Trim range short at the slow corner
===================================

The first cut with one data FET per unit gave the FET 20 % of the pull-down
unit's drop and 15 % of the pull-up unit's, and trimmed the network from 0.72
to 1.36 of its nominal conductance. At ss the five pull-down units reached
only 48.8 Ω at code 63 and the five pull-up units 98.8 Ω (hand run of the
lvstl bench at ss), so the pull-up missed 96 Ω and the pull-down had no margin
left.

The FET sits outside the trimmed network, so only the network moves with the
code, and at ss the FET grows by 39 % (pull-down) and 53 % (pull-up, with less
overdrive and body effect) against about 18 % for res_high_po. The unit's
range is therefore narrower than the network's, and the slow corner needs more
of it than the fast one.

We widened the FETs to 22.5 µm and 22 µm, which brings them to about 15 % and
10 % of the unit, and moved both ranges towards the slow corner. Code 32 was
then 4 % strong at tt for the pull-down and 6 % strong for the pull-up. At ss
code 63 gave 46.2 Ω and 90.8 Ω, and at ff code 0 gave 50.5 Ω and 99.8 Ω, so
48 Ω and 96 Ω were reached with 4 to 6 % to spare at both ends (signoff sim of
the lvstl bench at ss and ff).

That spare was too little, and the base resistors and trim legs were resized
later (design note "Little trim room at the ends of the driver range"). Code
32 is now 7 % strong at tt on both sides. At ss and 105 C code 63 gives
43.96 Ω and 87.92 Ω, and at ff and -40 C code 0 gives 52.06 Ω and 104.1 Ω, so
8.4 % is left at each end (signoff sim of the lvstl bench at tt, ss and ff,
2026-12-21).
