#pragma once
// Whole-lane run on transistor decks: a write burst to the far end and a read burst back.
#include <string>
#include <vector>

#include "common/kit_transistors.hpp"
#include "lane/codes.hpp"
#include "measure/eye.hpp"
#include "measure/link.hpp"

namespace orgalow {

constexpr double lane_ui = 625e-12;
constexpr int lane_dq = 0;  // the model's DQ that the lane carries

struct LaneSettings {
    std::string corner = "tt";
    std::string root = ".";
    std::string work;  // write/ and read1/ go under it
    std::string channel = "channel/channel.spice";
    std::string header, netlist;  // models of the corner, and the cells
    SharedFiles shared;           // shared copies of the bench files with kit transistors
    bool standin = false;         // the stand-in cells take their delay and fd codes as parameters
    bool keep = false;            // keep the waveforms
    bool judge_only = false;      // judge the waveforms that a kept run left, without simulating
};

// The read burst and its neighbours as the DRAM side sends them, for a model of the same bits
struct LaneReadTraffic {
    std::vector<bool> read, left, right;
    int preamble_slots = 0;
    int deck_bits = 0;  // the lane reads the burst in decks of this many bits
    int guard = 0;      // bits left out of the compare at each end of a deck
};
LaneReadTraffic lane_read_traffic();

struct LaneResult {
    Tally write, read_rise, read_fall;
    Training write_training;
    Eye write_eye, read_eye;
    int write_bit0_edge = -1;

    // sampler clock after DQ at the sampler input, less the DRAM's skew, from the waveforms
    double strobe_lag = 0;
    bool lag_measured = false;

    int write_bits = 0, read_bits = 0, ones = 0;
    double write_dq_vdd = 0, write_dq_vddq = 0, write_strobe = 0;           // pJ/bit
    double read_dq = 0, read_vref = 0, read_delay = 0, read_bias = 0, read_strobe = 0;  // pJ/bit

    int simulated_bits = 0;
    double cpu_seconds = -1;  // of both ngspice runs; negative when nothing was simulated
    double wall_seconds = 0;

    int bits() const { return write.compared + read_rise.compared + read_fall.compared; }
    int errors() const { return write.errors + read_rise.errors + read_fall.errors; }
    // the measured lag lands in the whole UI that the plan was given
    bool lag_agrees(int strobe_whole_ui) const;
};

// Builds both decks, runs them at once (one ngspice thread each) and judges them. Throws when
// a run fails.
LaneResult run_lane(const LaneSettings& settings, const LaneInputs& inputs, double skew);

// The lane's figures as `name = number` lines
void print_lane(const LaneSettings& settings, const LaneInputs& inputs, double skew, const LaneResult& result);

}  // namespace orgalow
