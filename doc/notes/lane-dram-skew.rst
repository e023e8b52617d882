Lane: the DRAM side had no DQS-to-DQ skew
=========================================

The lane's DRAM side switched DQ, the strobe and the aggressors on one grid, so the read eye was
that of a perfect DRAM, and the dqs_delay codes had been centred on the lane's own eye.

Fix: DQ's data slots now lag the strobe's by a skew drawn from a fixed seed. src/common/skew.hpp
draws DQ i's skew as the i-th output of ``std::mt19937`` seeded with 1, uniform within
±0.18 UI, so the link model can give its DQ0 the same figure. The lane carries DQ0 and prints
the skew (``dram_skew_ps``). The codes still come from benches/lane-codes.txt, which the skew
does not change, so until training on the model sets them the sampling point moves off the
eye's centre by the skew.

DQ0 draws -0.030 UI (-18.7 ps, DQ ahead of the strobe). In a development run at tt on 2026-12-20
the eye centre then lay 18.8 ps before the sampling point, and the read had no error. The
``make lane`` run at tt on the same day put it 16.0 ps before, with margins of 0.370 and
0.318 UI.
