#pragma once

namespace orgalow {

// DQS-to-DQ skew of DQ i at the DRAM side, in seconds: its data slots lag the strobe's by this
// much (negative: they lead). Every DQ draws within +-dram_skew_limit from std::mt19937 seeded
// with dram_skew_seed, and DQ1 to DQ7 add a package and board skew within +-board_skew_limit
// from a second generator seeded with board_skew_seed. DQ i takes the i-th output of each.
constexpr unsigned dram_skew_seed = 1, board_skew_seed = 2;
constexpr double dram_skew_limit = 110e-12, board_skew_limit = 60e-12;

double dram_dq_skew(int dq);

}  // namespace orgalow
