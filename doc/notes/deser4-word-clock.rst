deser4: slow counter output on the update edge
==============================================

In the first PRBS run (signoff sim deser, tt) every word was right, but the wclk
check failed on all 20 words: 300 ps after the update edge wclk was still at
1.26 V on its way down. The second counter stage drove its own reset NOR, the
enable NOR, the first counter stage and the wclk buffer from its slave storage
node through a 1 um transmission gate, about 30 fF in all.

The counter stages now use a 2 um slave transmission gate, and wclk is buffered
from the true output through a small inverter instead of loading the storage node.
The check was also moved to half a clock period after each edge, which is what
des8to16 needs. All three corners then ran without a wclk or bit error.
