#include "measure/link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "measure/eye.hpp"

namespace orgalow {

Tally compare_stream(const std::vector<bool>& received, const std::vector<bool>& sent, long first, int stride,
                     long from, long to) {
    if (stride < 1) throw std::invalid_argument("compare_stream: the stride must be positive");
    if (from < 0 || to > static_cast<long>(sent.size()) || from >= to)
        throw std::invalid_argument("compare_stream: the window lies outside the sent bits");
    Tally tally;
    for (long index = from; index < to; ++index) {
        long offset = index - first;
        if (offset < 0 || offset % stride != 0) continue;
        long k = offset / stride;
        ++tally.compared;
        if (k >= static_cast<long>(received.size()) || received[k] != sent[index]) ++tally.errors;
    }
    if (tally.compared == 0) throw std::runtime_error("compare_stream: the stream holds none of the window");
    return tally;
}

long sampled_bit(const ReadTiming& timing, Sampler sampler, long edge) {
    return 2 * edge - timing.preamble_slots + (sampler == Sampler::fall ? 1 : 0) + timing.strobe_whole_ui;
}

long first_word_bit(const ReadTiming& timing, Sampler sampler) {
    constexpr long reset_word = 4, pipeline = 1;
    return sampled_bit(timing, sampler, -reset_word - pipeline);
}

namespace {

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("median of nothing");
    std::sort(values.begin(), values.end());
    return values[values.size() / 2];
}

}  // namespace

double strobe_lag(const LagWaves& waves, double from, double to, double first, double last, double ui, double skew) {
    std::vector<double> falls;
    for (double time : strobe_edges(*waves.pad_strobe, 0.05, from, to))
        if (waves.pad_strobe->at(time + ui / 8) < 0) falls.push_back(time);
    auto clock = crossings(*waves.clock, waves.clock_level, Edge::rising, from, to);
    std::vector<double> strobe_path;
    for (std::size_t k = 0; k < falls.size() && k < clock.size(); ++k) strobe_path.push_back(clock[k] - falls[k]);
    if (strobe_path.empty()) throw std::runtime_error("strobe_lag: no strobe edge with its clock edge");

    // The AF offset can move the input's crossing ahead of the pad's, hence the quarter UI.
    std::vector<double> dq_path;
    for (Edge direction : {Edge::rising, Edge::falling}) {
        auto input = crossings(*waves.input, 0, direction, first - ui, to);
        for (double time : crossings(*waves.pad_dq, waves.level, direction, first, last)) {
            auto next = std::lower_bound(input.begin(), input.end(), time - ui / 4);
            if (next != input.end() && *next - time < 1.25 * ui) dq_path.push_back(*next - time);
        }
    }
    if (dq_path.empty()) throw std::runtime_error("strobe_lag: no DQ crossing with its input crossing");
    return median(strobe_path) - median(dq_path) - skew;
}

bool lag_in_whole_ui(double lag, double ui, int whole) { return std::floor(lag / ui) == whole; }

std::vector<bool> collect_words(const Table& table, const std::string& wclk, const std::vector<std::string>& q,
                                double vdd, double from, double to) {
    std::vector<Waveform> outputs;
    for (const auto& name : q) outputs.push_back(waveform(table, name));
    std::vector<bool> stream;
    for (double time : crossings(waveform(table, wclk), vdd / 2, Edge::rising, from, to))
        for (const auto& output : outputs) stream.push_back(output.at(time) > vdd / 2);
    return stream;
}

Tally compare_levels(const LevelCompare& setup, const std::vector<bool>& bits, int from, int to, double offset) {
    if (from < 0 || to > static_cast<int>(bits.size()) || from >= to)
        throw std::invalid_argument("compare_levels: the window lies outside the bits");
    Tally tally;
    for (int j = from; j < to; ++j) {
        ++tally.compared;
        long edge = setup.first_edge + j;
        if (edge < 0 || edge >= static_cast<long>(setup.edges->size())) {
            ++tally.errors;
            continue;
        }
        double level = setup.dq->at((*setup.edges)[edge] + offset) - setup.threshold;
        if (bits[j] ? level < setup.margin : level > -setup.margin) ++tally.errors;
    }
    return tally;
}

Training train_offset(const LevelCompare& setup, const std::vector<bool>& bits, int from, int to, double ui,
                      double step) {
    if (!(step > 0) || step > ui / 16) throw std::invalid_argument("train_offset: bad step");
    int count = static_cast<int>(std::lround(ui / step));
    std::vector<int> errors;
    for (int k = 0; k < count; ++k) errors.push_back(compare_levels(setup, bits, from, to, k * step).errors);

    Training training;
    int best_start = -1, best_length = 0;
    for (int k = 0; k < count;) {
        if (errors[k] != 0) {
            ++k;
            continue;
        }
        int end = k;
        while (end + 1 < count && errors[end + 1] == 0) ++end;
        if (end - k + 1 > best_length) {
            best_length = end - k + 1;
            best_start = k;
        }
        k = end + 1;
    }
    if (best_start >= 0) {
        training.found = true;
        training.offset = (best_start + 0.5 * (best_length - 1)) * step;
        training.window = (best_length - 1) * step;
    } else {
        training.offset = (std::min_element(errors.begin(), errors.end()) - errors.begin()) * step;
    }
    return training;
}

double supply_energy(const Table& table, const std::string& current, double volts, double from, double to) {
    const auto& time = table.columns.at(0);
    const auto& amps = table.column(current);
    if (from < time.front() || to > time.back() || from >= to)
        throw std::runtime_error("supply_energy: the window lies outside the run");
    double charge = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double a = std::max(time[i - 1], from), b = std::min(time[i], to);
        if (b <= a) continue;
        double span = time[i] - time[i - 1];
        auto value = [&](double t) { return amps[i - 1] + (amps[i] - amps[i - 1]) * (t - time[i - 1]) / span; };
        charge += 0.5 * (value(a) + value(b)) * (b - a);
    }
    return -charge * volts;
}

}  // namespace orgalow
