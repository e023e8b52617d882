Driver too heavy to simulate with gated legs
============================================

The first driver gave every leg its own gate. Each unit had a base leg and six
binary trim legs, each with its own NMOS, resistor, NOR2 on the data line and
NAND2 on the unit and trim enables, which made about 730 devices. The first
hand run of the lvstl bench at tt took 384 s, and a 33.5 ns transient of the
same deck with a 2 ps step ran for 580 s and stopped at 9.5 ns with a time
step too small. The lane carries three of these drivers, so the cost would
have landed there too.

The device count was the main cost. The time-step failure came from the
bench's ideal line, whose breakpoints at every delay multiple drove the step
down, and rel=10 on the line fixed it.

We now give each unit one data FET under a resistor network whose trim legs
have static switches on the trim bits, so the fast path drives five gates a
side instead of 35. The driver has about 230 devices, and the whole lvstl
bench (about 135 operating points, two AC points and a 33.5 ns transient at a
10 ps step) takes about 40 s a corner. A 2 ps step moves its edge and delay
figures by less than 1 ps.
