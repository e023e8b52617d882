#pragma once
// DRAM side of the logic bench's reads
#include <cstdint>
#include <vector>

#include "logicbench/analysis.hpp"
#include "model/readpath.hpp"

namespace orgalow::logicbench {

constexpr double read_latency = 40e-9;  // rd_cmd at the DRAM to its first preamble slot

// BL16 bursts of each DQ's PRBS7, with lines that can be held at 0 V and bursts that can be
// moved against clk
class Dram {
public:
    explicit Dram(model::ReadPath* path);

    void set_dead(unsigned mask) { dead_ = mask; }  // one bit for each DQ
    unsigned dead() const { return dead_; }
    void set_phase(double seconds) { phase_ = seconds; }

    // rd_cmd seen at `time`: the next 16 bits of every line's stream
    void command(double time);

    long bursts() const { return static_cast<long>(sent_.size()); }
    // the burst that DQ `dq` carried on read `index`, slot k in bit k
    std::uint16_t burst(long index, int dq) const { return sent_.at(index)[dq]; }

private:
    model::ReadPath* path_;
    unsigned dead_ = 0;
    double phase_ = 0;
    std::vector<std::vector<bool>> streams_;
    std::vector<Word> sent_;
};

}  // namespace orgalow::logicbench
