AF-CTLE latch clear
===================

One revision of the latch cleared q through the OAI21 only, trusting that qb
would follow. With rstb low the OAI21 gives q = not qb, and qb = NAND(c, q)
then holds either state. A hand run of the dqs_idle bench at ss with a larger
offset started with the comparator output high and kept y high through the
whole idle (idle margin -219 mV, 33 edges counted wrong). The earlier runs
passed only because the comparator output happened to be low at reset.

qb is now a NAND3 with rstb as its third input, so rstb low forces qb high,
and the OAI21 then forces q low. The same run now holds y low through the
idle.

The SR latch was later replaced by plain inverters from the comparator output
(see "AF-CTLE feedback delay"). rstb low now pulls c itself low through an
NMOS that overrides the mirror, which sets qb high and q low, so y is low and
the hold pair favours 0 when the reset is released.
