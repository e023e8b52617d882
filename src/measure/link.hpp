#pragma once
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace orgalow {

struct Tally {
    int errors = 0;
    int compared = 0;
};

// received[k] should hold sent[first + k * stride]. Every index in [from, to) that falls on
// this stream is compared, and one that the stream does not reach counts as an error.
Tally compare_stream(const std::vector<bool>& received, const std::vector<bool>& sent, long first, int stride,
                     long from, long to);

// Read timing from the plan. The strobe toggles for preamble_slots slots ahead of bit 0, high in
// the first of them, and the sampler clock lags DQ at the sampler input by strobe_whole_ui UIs
// and a fraction.
enum class Sampler { rise, fall };

struct ReadTiming {
    int preamble_slots = 4;
    int strobe_whole_ui = 0;
};

// Bit decided at the sampler's clock edge k, where edge 0 is the first after the deser4 release
long sampled_bit(const ReadTiming& timing, Sampler sampler, long edge);

// Bit held by the first entry of collect_words. deser4 takes at edge k the decision of edge
// k - 1, and the first wclk rise reads its reset word.
long first_word_bit(const ReadTiming& timing, Sampler sampler);

// Lag of the fall sampler's clock behind DQ at the sampler input, less the DRAM's skew, as the
// median strobe path less the median DQ path. The strobe path runs from the k-th falling edge of
// the pad strobe (strobe_edges, 50 mV) to the k-th rising crossing of the clock, both in
// [from, to]. The DQ path runs from each crossing of `level` by the pad's DQ in [first, last] to
// the input's next zero crossing in the same direction, from a quarter UI before it on and
// within 1.25 UI. Throws when either path has no pair.
struct LagWaves {
    const Waveform* pad_strobe;
    const Waveform* clock;
    double clock_level;
    const Waveform* pad_dq;
    double level;
    const Waveform* input;
};
double strobe_lag(const LagWaves& waves, double from, double to, double first, double last, double ui, double skew);

// The lag lies in the given whole UI
bool lag_in_whole_ui(double lag, double ui, int whole);

// q0..q3 read at every rising vdd/2 crossing of wclk in [from, to], q0 first
std::vector<bool> collect_words(const Table& table, const std::string& wclk, const std::vector<std::string>& q,
                                double vdd, double from, double to);

// Write side: bit j of `bits` is sampled `offset` after strobe edge first_edge + j, and is right
// only when it lies at least `margin` on its own side of the threshold.
struct LevelCompare {
    const Waveform* dq;
    const std::vector<double>* edges;
    int first_edge;
    double threshold;
    double margin;
};

Tally compare_levels(const LevelCompare& setup, const std::vector<bool>& bits, int from, int to, double offset);

// Offset in [0, ui) in the middle of the widest run of steps at which every bit in [from, to)
// is right. With no such run, found is false and the offset has the fewest errors.
struct Training {
    double offset = 0;
    double window = 0;
    bool found = false;
};

Training train_offset(const LevelCompare& setup, const std::vector<bool>& bits, int from, int to, double ui,
                      double step);

// Energy delivered over [from, to] by a supply, from the current of its voltage source, which
// ngspice gives negative when the source delivers power
double supply_energy(const Table& table, const std::string& current, double volts, double from, double to);

}  // namespace orgalow
