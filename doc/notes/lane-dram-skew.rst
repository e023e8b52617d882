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

The link model drew its own skew for DQ0 with the same generator and seed, but scaled the raw
output without the half count and within +-110 ps instead of +-0.18 UI, so it gave -18.3 ps
where the lane gave -18.7 ps, and training on the model centred DQ0 on a skew that the lane
did not carry. Both now call ``dram_dq_skew`` in src/common/skew, which keeps the model's draw
(DQ1 to DQ7 with their board skew too), so DQ0 is -18.3 ps in both. The unit case
``link.dram_skew_from_its_seed`` pins the figure from mt19937's first outputs.
