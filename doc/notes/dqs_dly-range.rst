DQS delay range between the corners
===================================

The plan sized the line for 1.6 UI at ff on a slow-to-fast ratio of 2.3. The
dqsdelay bench (signoff sim at each corner) measures a range of 3.44 UI at ss
and 1.24 UI at ff, a ratio of 2.78. The small MIM units carry most of the
excess, because the kit widens every side by 0.245 um at the high corner and
0.055 um at the low one. For a 1.12 um unit that alone is 4.2 fF against 2.5 fF,
a ratio of 1.7, and the drive adds about 1.65.

At that ratio, 1.6 UI at ff would mean about 22 ps average steps at ss, and the
largest steps run about 20 % above the average, so the 25 ps row would have no
margin. The units were sized for about 1.25 UI at ff instead, which leaves 24 %
on the range row and 20 % on the step row (largest step 20.0 ps at ss). A 0.6 UI
eye can then lose up to about 0.2 UI to the ends of the line at ff only, and the
training treats the two ends as separate runs. Larger MIM units would lower the
ratio only slowly (the MIM part is still 1.5 at 2 um) and need proportionally
stronger stages.

That margin proved too thin for the eye, and native NMOS loads with a ratio of
about 1.5 replaced the MIM units (see "Loads whose delay tracks the corners
less").
