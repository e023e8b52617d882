Step jumps where a thermometer group turns on
=============================================

The first layout spread every group evenly, one unit of each thermometer group
on each stage, with its own switch. That needs 127 switches, and hand runs of
the dqsdelay loop took 8 to 10 s a code, some 20 minutes a corner. The units of
a group now share one switch on a pair of stages (eight on each), and the
signoff runs of the bench took 4.1 to 4.8 CPU minutes a corner on a busy
machine.

With the groups on pairs, the order along the line matters. Thermometer groups
from the input end and the binary groups on the last pair gave a step of 36.6 ps
at ss between codes 31 and 32 (hand run of codes around each boundary), against
an average of 18 ps. A group that turns on next to a loaded pair slows more than
the binary units it replaces, which sat next to unloaded stages. Filling the
thermometer groups back from binary groups at the output end matched the
neighbours, but left the step from 15 to 16 at 3.3 ps at tt, since units on the
last node drove the larger splitter stage and counted for more.

The binary groups now sit on the first pair and the thermometer groups follow
from the input end, so every group that turns on has one loaded neighbour, and
two unloaded stages of the standard size separate the last pair from the
splitter. The dqsdelay bench (signoff sim at each corner) gives steps of 13.7 to
20.0 ps at ss, 8.1 to 12.2 ps at tt and 4.8 to 7.8 ps at ff.

The figures above are for the MIM units. The native NMOS loads keep the same
order, and their step figures are in "Groups that counted more than single
units".
