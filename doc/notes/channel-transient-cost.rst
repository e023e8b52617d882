Channel ladder too costly for a long transient
===============================================

The first ladder had 25 sections a line, four skin cells and three dielectric branches, about
1750 unknowns for the five lines. A scratch deck of the same form as ``channel_check --cost``
(400 ns, five lines driven through 40 Ω into 48 Ω, largest step 10 ps) took 69 s of CPU with the
default solver and 59 s with KLU, for 106 000 Newton iterations. Every cell adds a node and an
inductor current, and the lane pays for the whole matrix at each of its own iterations, which
will be many more than the channel needs alone. We cut the ladder to 20 sections, three skin
cells and two dielectric branches, about 1100 unknowns. The same scratch deck then took 28 s, and
the committed ``--cost`` deck takes 31 s at a 10 ps step and 54 s at 5 ps.
