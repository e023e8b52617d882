#pragma once
// Behavioural txser of the write bench, with its clock gate, on an 800 MHz ck
#include <array>
#include <cstdint>
#include <map>
#include <vector>

#include "logicbench/analysis.hpp"
#include "model/training.hpp"

namespace orgalow::logicbench {

constexpr double tck = 1.25e-9;

class Txser {
public:
    explicit Txser(model::LogicSession* logic) : logic_(logic) {}

    // ck rises at `phase` plus whole tCK. The gate lets ck through `gate_delay` ck edges after
    // tx_ck_en is seen high, and stops it as soon as tx_ck_en is seen low.
    void start(double phase, int gate_delay);
    void stop() { running_ = false; }

    std::vector<LineBit> line;  // one entry a UI, from the first bit txser sends

private:
    bool ck_rise(double t);
    void send(long half_edge, double t);

    model::LogicSession* logic_;
    bool running_ = false;
    int gate_delay_ = 0, enabled_edges_ = 0;
    long edge_ = -1;  // gated ck edges since the reset was released, R0 is 0
    bool wclk_ = false;
    std::map<long, std::array<unsigned, dq_count + 1>> words_;  // taken on wclk, the strobe's last
};

}  // namespace orgalow::logicbench
