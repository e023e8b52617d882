#pragma once
#include <string>

namespace orgalow {

// The slice's codes at one corner, as training sets them
struct Codes {
    int pd = 0, pu = 0;
    int vref = 0;
    int dqs_delay = 0;
    int fd = 0;
    int dq_vs = 0, dqs_vs = 0;
    int afen = 0;
};

// What the lane takes besides the codes: the legs of the bench DRAM's output stage, and the
// whole UIs by which the sampler clock lags DQ at the sampler input at this DQS delay code
struct LaneSetup {
    int dram_pd_legs = 0, dram_pu_legs = 0;
    int strobe_whole_ui = 0;
};

struct LaneInputs {
    Codes codes;
    LaneSetup setup;
};

// One [section] of a file of `name = integer` lines; every name must be known and in range
LaneInputs read_lane_inputs(const std::string& path, const std::string& section);

}  // namespace orgalow
