#pragma once
// The model's eye of each DQ over the DQS delay codes, at the codes that the logic trained
#include <array>
#include <vector>

#include "logicbench/analysis.hpp"
#include "model/readpath.hpp"

namespace orgalow::logicbench {

constexpr double eye_margin = 0.010;  // the architecture's eye: every bit 10 mV on its side

struct TrainedCodes {
    std::array<int, dq_count> delay{}, vref{}, fd{};
};

// For every DQS delay code, whether every bit of `reads` BL16 reads (one every 40 UI) is decided
// at least 10 mV on its right side by the sampler that the code clocks, at each DQ's Vref and
// fd code. Dead DQ carry no bits and pass nowhere.
struct CodeScan {
    std::array<std::vector<bool>, dq_count> pass;
    std::array<int, dq_count> bits{};  // bits judged at each code
};
CodeScan scan_delay_codes(const model::ReadPath& base, unsigned dead, const TrainedCodes& codes, int reads);

}  // namespace orgalow::logicbench
