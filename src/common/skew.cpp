#include "common/skew.hpp"

#include <random>
#include <stdexcept>

namespace orgalow {

double dram_dq_skew_ui(int dq) {
    if (dq < 0 || dq > 63) throw std::invalid_argument("dram_dq_skew_ui: DQ index out of range");
    std::mt19937 draw(dram_skew_seed);
    unsigned long value = 0;
    for (int i = 0; i <= dq; ++i) value = draw();
    double unit = (static_cast<double>(value) + 0.5) / 4294967296.0;
    return (2 * unit - 1) * dram_skew_limit_ui;
}

}  // namespace orgalow
