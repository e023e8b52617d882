Lane: judging code that no test covered
=======================================

The lane's alignment, compare, word collection and energy code lived in src/lane/lane.cpp
without a test, and four mutations of the eye code passed every unit test: keeping the
shortest passing run, reading a waveform without interpolation, judging zeros against +margin
instead of -margin, and keeping the first zero crossing of a strobe ring. run_ngspice had no
failing case either.

Fix: the judging code is in src/measure/link.cpp, with its cases in tests/unit/link_test.cpp
(a stream with a known shift, the fall stream one sample ahead, both samplers on the same bits,
missing bits, words on wclk, write training on a known eye and on a slipped burst, the write
margin, a known pJ/bit and the skew's seed). Four cases in tests/unit/measure_test.cpp each
catch one of the mutations. Each mutation was applied by hand to a copy of the sources on
2026-12-20 and the measurement tests run against it:

=======================================  ==============================================
Mutation                                 Case that failed, and what it printed
=======================================  ==============================================
shortest passing run kept                longest_run_is_kept: width 204 ps, want 550
waveform read without interpolation      waveform_interpolates_between_samples: 0,
                                         want 0.05
zeros judged against +margin             bits_inside_the_margin_fail: width 625 ps,
                                         want 0
first crossing of a ring kept            ring_before_an_edge_keeps_the_last_crossing:
                                         1.0381 ns, want 1.0819 ns
=======================================  ==============================================

No other case failed under any of them, and all passed again once the copy was restored.
tests/unit/ngspice_test.cpp runs a deck whose control block uses a missing vector. ngspice
prints an error and exits 0, and run_ngspice must refuse the run.
