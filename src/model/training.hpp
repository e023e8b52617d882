#pragma once
// The logic (orgalow_top, Verilated) run against the link model.
#include <array>
#include <vector>

#include "model/parameters.hpp"
#include "model/readpath.hpp"

namespace orgalow::model {

// Registers that the harness writes before the start pulse. The rest keep their reset values.
struct Registers {
    int reads_per_point = 4;
    int train_window = 48;
    bool afen = true;
    int dq_vs = 1, dqs_vs = 3;
};

// One code point of a training sweep, as the logic judged it
struct TracePoint {
    int step;  // read_train's step: 0 DQS delay, 1 Vref, 2 clipped Vref, 3 fd, 4 DQS delay again, 5 final
    std::array<int, dq_count> delay, vref, fd;
    unsigned pass;  // one bit for each DQ
};

struct TrainingResult {
    int pd = 0, pu = 0;
    bool zq_fail = false, zq_timeout = false;
    unsigned flags = 0;  // train_timeout, one bit for each DQ
    std::array<int, dq_count> delay{}, vref{}, fd{}, latency{}, delay_run{}, vref_first{}, vref_last{};
    long cycles = 0, reads = 0;
    long samples_computed = 0, samples_skipped = 0;
    double seconds = 0;  // CPU time of the run
    std::vector<TracePoint> trace;
};

// Runs the start-up sequence up to the end of ZQ, with the comparators on the characterised
// replicas and Vref table. No read is made, so the channel need not be known yet.
TrainingResult calibrate_zq(const Parameters& parameters);

// Runs the whole start-up sequence (reset, ZQ, read training) against the read path and reads
// back the codes and flags.
TrainingResult train(const ReadPath& path, const Registers& registers);

}  // namespace orgalow::model
