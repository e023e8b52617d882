AF-CTLE against the real sampler load
=====================================

The CTLE was first sized for 25 fF on each output, the estimate for two
samplers and their route. The sa_latch in cells/ presents about 15 fF with its
clock low and 42 fF with it high (hand AC run of one sa_latch at tt), and in
the lane one sampler of each pair is always in each phase, so each output sees
about 57 fF. With that load the ctle_ac bench at tt gave a peaking of 3.6 dB
at 800 MHz and a peak at 725 MHz.

The stage-2 current was doubled to 600 uA, the stage-1 current raised to 2 x
150 uA, and the degeneration and feedback resistors scaled to keep 0 dB at DC.
The first attempt at this raised the output common mode to 1.55 V, because the
common-mode loop could only sink 100 uA per side, so its tail went to 40 uA
and its mirror to 1:10. The ctle_ac bench now gives 5.8 dB (tt), 6.5 dB (ss)
and 4.9 dB (ff) at 800 MHz, at 1.14 mA from VDD at tt.
