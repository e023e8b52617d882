#include "common/skew.hpp"

#include <random>
#include <stdexcept>

namespace orgalow {

double dram_dq_skew(int dq) {
    if (dq < 0 || dq > 63) throw std::invalid_argument("dram_dq_skew: DQ index out of range");

    // mt19937's sequence is fixed by the standard, so every compiler draws the same figures
    std::mt19937 dram(dram_skew_seed), board(board_skew_seed);
    double skew = 0;
    for (int i = 0; i <= dq; ++i) {
        double unit = dram() / 4294967296.0, board_unit = board() / 4294967296.0;
        skew = (2 * unit - 1) * dram_skew_limit;
        if (i > 0) skew += (2 * board_unit - 1) * board_skew_limit;
    }
    return skew;
}

}  // namespace orgalow
