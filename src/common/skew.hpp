#pragma once

namespace orgalow {

// The bench DRAM's DQS-to-DQ skew: DQ i's data slots lag its strobe by this much (negative:
// they lead). Uniform within +-dram_skew_limit_ui, the i-th draw of std::mt19937 seeded with
// dram_skew_seed, so every program that models the DRAM side gets the same figure.
constexpr unsigned dram_skew_seed = 1;
constexpr double dram_skew_limit_ui = 0.18;

double dram_dq_skew_ui(int dq);

}  // namespace orgalow
