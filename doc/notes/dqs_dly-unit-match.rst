Groups that counted more than single units
==========================================

The first native NMOS loads gave each group one plate driver and one holder,
sized by the group (an NMOS of 0.42 um a unit and one 0.42 um PMOS). A hand run
of the dqsdelay deck at tt and selected codes put the step at every sixteenth
code at 27 to 34 ps against a mean of 10.2 ps, because a thermometer group of
16 units added 183 ps where 16 binary units would add 165 ps. An always-on
group on x0, to give the binary stages the slow input edge that every
thermometer pair gets, changed nothing and was taken out. A six-stage test
chain at tt (signoff sim, 8 units on each of two nodes) found the cause: one
8-unit load added 10.1 ps a unit, while eight 1-unit loads added 8.7 ps a unit,
and the same 8 units on one plate with one holder matched the 8-unit load. The
group's single holder is weak per unit, so the plate of an off group follows
its node and the off group loads the line less. Each unit's step is the
difference between its on and off loads, so the group's step grows. The 0.42 um
NMOS drivers, narrow enough to lose drive per micron, added a smaller share.

Every unit now carries its own 0.84 um driver and 0.42 um holder, so a group is
exactly that many units in parallel. The same hand run at tt with the final
units gives at most 12.7 ps at the sixteenth codes against a mean of 10.8 ps.

The last pair also came out light. Its group added 174 ps against 182 ps for
the others, which put the step at code 112 near half the mean, since every
other pair drives a stage that carries an off group and the last pair drove two
bare stages. Off groups on x17 and x18 bring it to 182 ps.

The dqsdelay bench (signoff sim, 2026-12-20) gives steps of 12.2 to 15.3 ps at
ss and 8.1 to 10.6 ps at ff.
