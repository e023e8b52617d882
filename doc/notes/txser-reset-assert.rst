txser reset assert slower than 1 ns at ss
=========================================

The txser testbench asserts rstb again near its end, while q sends a word of
ones, and looks for q to fall within 1 ns. The first run of that check under
signoff at ss found no falling edge in the window and the run was voided by
an index error in the measurement, while tt and ff gave 791 ps and 630 ps.

The assert is asynchronous but long. rstb clears the synchroniser flops,
their output drops the divider clear, and two more inverters drive the clear
inputs of all 21 data latches (about 70 fF). A minimum inverter at the rstb
input and a driver of 1 um nfet and 2.5 um pfet on the 70 fF net made most of
the delay, and the forced latch output still has to pass the final mux and
both driver stages before q moves.

We widened the rstb input inverter, the synchroniser output and the clear
buffers (the last to 2 um nfet and 5 um pfet). q now falls 821 ps after rstb
at ss, 634 ps at tt and 500 ps at ff (txser testbench under signoff, lvstl_drv
loads). The testbench looks for the edge over 3 ns, and a missing edge is now
counted as an error rather than stopping the measurement.
