#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "common/prbs.hpp"
#include "common/skew.hpp"
#include "measure/link.hpp"
#include "measure/waveform.hpp"

using namespace orgalow;

namespace {

constexpr double ui = 625e-12;
constexpr int read_bits = 320, guard = 16;
const ReadTiming plan_timing{4, 2};

// What deser4 would hand over: every second bit from `first` on, with the preamble and the
// reset word (indices below 0) read as zeros
std::vector<bool> stream_from(const std::vector<bool>& sent, long first, std::size_t length) {
    std::vector<bool> stream;
    for (std::size_t k = 0; k < length; ++k) {
        long index = first + 2 * static_cast<long>(k);
        stream.push_back(index >= 0 && index < static_cast<long>(sent.size()) && sent[index]);
    }
    return stream;
}

// Far-end DQ of 0 and 400 mV with 100 ps linear transitions centred `lag` after each strobe edge
struct FarEnd {
    Waveform dq;
    std::vector<double> edges;
};

FarEnd far_end(const std::vector<bool>& bits, int preamble_edges, double lag) {
    FarEnd end;
    double start = 1e-9;
    for (std::size_t k = 0; k < bits.size() + preamble_edges + 2; ++k) end.edges.push_back(start + k * ui);
    double bit0 = start + preamble_edges * ui + lag;
    for (double t = 0; t < start + (bits.size() + preamble_edges + 4) * ui; t += 2e-12) {
        double value = 0;
        for (std::size_t j = 0; j < bits.size(); ++j) {
            double rise = std::clamp((t - (bit0 + j * ui)) / 100e-12 + 0.5, 0.0, 1.0);
            double fall = std::clamp((t - (bit0 + (j + 1) * ui)) / 100e-12 + 0.5, 0.0, 1.0);
            if (bits[j]) value += 0.4 * (rise - fall);
        }
        end.dq.t.push_back(t);
        end.dq.v.push_back(value);
    }
    return end;
}

// Read side for the strobe lag: the pad strobe toggles from `start` on (high in even slots,
// from an idle level), clkb rises `strobe_path` after each falling pad edge, DQ carries `bits`
// from slot 4 on, `skew` late, with 100 ps edges between 0 and 350 mV, and the sampler input is
// the pad's DQ less `level`, `dq_path` later.
struct ReadSide {
    Waveform strobe, clock, dq, input;
};

ReadSide read_side(const std::vector<bool>& bits, double strobe_path, double dq_path, double skew, double idle) {
    constexpr double start = 2e-9, level = 0.12;
    int slots = static_cast<int>(bits.size()) + 6;
    auto ramp = [](double t, double at) { return std::clamp((t - at) / 100e-12 + 0.5, 0.0, 1.0); };
    auto dq_at = [&](double t) {
        double value = 0;
        for (std::size_t j = 0; j < bits.size(); ++j)
            if (bits[j]) value += 0.35 * (ramp(t, start + (4 + j) * ui + skew) - ramp(t, start + (5 + j) * ui + skew));
        return value;
    };
    ReadSide side;
    for (double t = 0; t < start + (slots + 6) * ui; t += 2e-12) {
        double strobe = idle * (1 - ramp(t, start));
        for (int slot = 0; slot < slots; slot += 2) strobe += 0.4 * (ramp(t, start + slot * ui) - ramp(t, start + (slot + 1) * ui));
        for (int slot = 1; slot < slots; slot += 2)
            strobe -= 0.4 * (ramp(t, start + slot * ui) - ramp(t, start + (slot + 1) * ui));
        double clock = 0;
        for (int slot = 1; slot < slots; slot += 2)
            clock += 1.8 * (ramp(t, start + slot * ui + strobe_path) - ramp(t, start + (slot + 1) * ui + strobe_path));
        side.strobe.t.push_back(t);
        side.strobe.v.push_back(strobe);
        side.clock.t.push_back(t);
        side.clock.v.push_back(clock);
        side.dq.t.push_back(t);
        side.dq.v.push_back(dq_at(t));
        side.input.t.push_back(t);
        side.input.v.push_back(dq_at(t - dq_path) - level);
    }
    return side;
}

double lag_of(const ReadSide& side, double skew, int bits) {
    LagWaves waves{&side.strobe, &side.clock, 0.9, &side.dq, 0.12, &side.input};
    double first = 2e-9 + 4 * ui, last = first + bits * ui;
    return strobe_lag(waves, 1e-9, side.strobe.stop(), first, last, ui, skew);
}

}  // namespace

CASE(read_latency_from_the_plan) {
    // rise edge 0 comes from the first preamble slot, 4 slots ahead of bit 0, and decides bit -2
    check::truth(sampled_bit(plan_timing, Sampler::rise, 0) == -2, "rise edge 0 decides bit -2");
    check::truth(sampled_bit(plan_timing, Sampler::fall, 0) == -1, "fall edge 0 decides bit -1");
    check::truth(sampled_bit(plan_timing, Sampler::rise, 1) == 0, "rise edge 1 decides bit 0");
    // one edge of deser4 pipeline and one reset word of four edges ahead of it
    check::truth(first_word_bit(plan_timing, Sampler::rise) == -12, "first rise word bit is -12");
    check::truth(first_word_bit(plan_timing, Sampler::fall) == -11, "fall stream one sample after the rise");
}

CASE(streams_at_their_place_pass) {
    auto sent = prbs7(0x25, read_bits);
    for (Sampler sampler : {Sampler::rise, Sampler::fall}) {
        long first = first_word_bit(plan_timing, sampler);
        Tally tally = compare_stream(stream_from(sent, first, 176), sent, first, 2, guard, read_bits - guard);
        check::truth(tally.errors == 0, "no error at the planned place");
        check::truth(tally.compared == 144, "144 bits from each sampler");
    }
}

CASE(stream_with_a_known_shift_fails) {
    auto sent = prbs7(0x25, read_bits);
    long first = first_word_bit(plan_timing, Sampler::rise);
    for (long slip : {-4, -2, -1, 1, 2, 4}) {
        Tally tally = compare_stream(stream_from(sent, first + slip, 176), sent, first, 2, guard, read_bits - guard);
        check::truth(tally.compared == 144, "every bit of the window compared");
        check::truth(tally.errors >= 50, "a stream " + std::to_string(slip) + " bits off gives errors, got " +
                                             std::to_string(tally.errors));
    }
}

// an extra falling edge in the preamble puts the fall stream one sample ahead
CASE(fall_stream_one_sample_ahead_fails) {
    auto sent = prbs7(0x25, read_bits);
    long first = first_word_bit(plan_timing, Sampler::fall);
    Tally tally = compare_stream(stream_from(sent, first + 2, 176), sent, first, 2, guard, read_bits - guard);
    check::truth(tally.errors >= 50, "fall stream a word bit ahead, errors " + std::to_string(tally.errors));
}

CASE(both_samplers_on_the_same_bits_fail) {
    auto sent = prbs7(0x25, read_bits);
    long rise = first_word_bit(plan_timing, Sampler::rise), fall = first_word_bit(plan_timing, Sampler::fall);
    auto same = stream_from(sent, rise, 176);
    Tally at_rise = compare_stream(same, sent, rise, 2, guard, read_bits - guard);
    Tally at_fall = compare_stream(same, sent, fall, 2, guard, read_bits - guard);
    check::truth(at_rise.errors == 0, "the rise side is right");
    check::truth(at_fall.errors >= 50, "the fall side carries the rise side's bits, errors " +
                                           std::to_string(at_fall.errors));
}

CASE(missing_bits_count_as_errors) {
    auto sent = prbs7(0x25, read_bits);
    long first = first_word_bit(plan_timing, Sampler::rise);
    auto short_stream = stream_from(sent, first, 100);
    Tally tally = compare_stream(short_stream, sent, first, 2, guard, read_bits - guard);
    check::truth(tally.compared == 144, "the window is owed in full");
    check::truth(tally.errors == 144 - (100 - 14), "every bit past the stream's end is an error, got " +
                                                       std::to_string(tally.errors));
    check::throws([&] { compare_stream(short_stream, sent, first, 2, 0, read_bits + 1); }, "window past the bits");
}

CASE(words_collected_on_wclk) {
    Table table;
    table.names = {"time", "v(wclk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"};
    table.columns.assign(6, {});
    // wclk rises at 1.5 ns and 3.5 ns; q changes at 2.5 ns from 1010 to 0011
    for (int i = 0; i <= 50; ++i) {
        double t = i * 0.1e-9;
        bool clock = (t > 1.45e-9 && t < 2.45e-9) || t > 3.45e-9;
        bool later = t > 2.45e-9;
        double high = 1.8;
        table.columns[0].push_back(t);
        table.columns[1].push_back(clock ? high : 0);
        table.columns[2].push_back((later ? 0 : 1) * high);
        table.columns[3].push_back((later ? 0 : 0) * high);
        table.columns[4].push_back((later ? 1 : 1) * high);
        table.columns[5].push_back((later ? 1 : 0) * high);
    }
    auto stream = collect_words(table, "v(wclk)", {"v(q0)", "v(q1)", "v(q2)", "v(q3)"}, 1.8, 0, 5e-9);
    std::vector<bool> want = {true, false, true, false, false, false, true, true};
    check::truth(stream == want, "two words, q0 first");
}

CASE(write_training_finds_the_eye) {
    auto bits = prbs7(0x0e, 80);
    for (double lag : {0.0, 60e-12}) {
        FarEnd end = far_end(bits, 4, lag);
        LevelCompare setup{&end.dq, &end.edges, 4, 0.2, 0.01};
        Training training = train_offset(setup, bits, 8, 40, ui, 2.5e-12);
        check::truth(training.found, "a passing offset");
        // 10 mV of a 400 mV ramp over 100 ps is 2.5 ps each side
        double low = std::max(0.0, lag + 2.5e-12), high = ui + lag - 2.5e-12;
        if (high >= ui) high = ui - 2.5e-12;
        check::near(training.offset, 0.5 * (low + high), 2.5e-12, "offset in the middle of the passing run");
        Tally tally = compare_levels(setup, bits, 40, 72, training.offset);
        check::truth(tally.errors == 0 && tally.compared == 32, "no error at the trained offset");
    }
}

CASE(write_slip_fails_training) {
    auto bits = prbs7(0x0e, 80);
    FarEnd end = far_end(bits, 5, 0);  // bit 0 one strobe edge later than the plan's
    LevelCompare setup{&end.dq, &end.edges, 4, 0.2, 0.01};
    Training training = train_offset(setup, bits, 8, 40, ui, 2.5e-12);
    check::truth(!training.found, "no offset passes a slipped burst");
    check::truth(compare_levels(setup, bits, 40, 72, training.offset).errors >= 8, "the slipped bits are errors");
}

// a bit right by less than the margin is an error, as is a bit with no strobe edge
CASE(write_margin_and_missing_edges) {
    Waveform dq{{0, 10e-9}, {0.205, 0.205}};
    std::vector<double> edges = {1e-9, 2e-9, 3e-9};
    LevelCompare setup{&dq, &edges, 1, 0.2, 0.01};
    check::truth(compare_levels(setup, {true, true}, 0, 2, 0.3e-9).errors == 2, "5 mV above is no one");
    check::truth(compare_levels(setup, {false, false}, 0, 2, 0.3e-9).errors == 2, "5 mV above is no zero");
    Waveform clear{{0, 10e-9}, {0.215, 0.215}};
    setup.dq = &clear;
    check::truth(compare_levels(setup, {true, true}, 0, 2, 0.3e-9).errors == 0, "15 mV above is a one");
    check::truth(compare_levels(setup, {true, true, true}, 0, 3, 0.3e-9).errors == 1, "the third bit has no edge");
}

// 2 mA from 1.2 V for 100 ns carries 240 pJ, so 100 bits cost 2.4 pJ/bit
CASE(known_energy_per_bit) {
    Table table;
    table.names = {"time", "i(vsupply)"};
    table.columns = {{0, 10e-9, 110e-9, 120e-9}, {0, -2e-3, -2e-3, 0}};
    double joules = supply_energy(table, "i(vsupply)", 1.2, 10e-9, 110e-9);
    check::near(joules / 100 * 1e12, 2.4, 1e-9, "pJ/bit over the window");
    // half of each ramp: 5 ns at a mean of 1.5 mA, both ends
    check::near(supply_energy(table, "i(vsupply)", 1.2, 5e-9, 115e-9) * 1e12, 240 + 2 * 9, 1e-6, "partial steps");
    check::throws([&] { supply_energy(table, "i(vsupply)", 1.2, 0, 200e-9); }, "window past the run");
}

CASE(dram_skew_from_its_seed) {
    // mt19937 seeded with 1 starts 1791095845, 4282876139, 3093770124, 4005303368; seeded with
    // 2 it gives 794921487, 111352301, 4000937544 for the second to fourth draws
    check::near(dram_dq_skew(0) * 1e12, (2.0 * 1791095845 / 4294967296.0 - 1) * 110, 1e-9, "DQ0, no board skew");
    check::near(dram_dq_skew(0) * 1e12, -18.255, 0.001, "DQ0 in ps");
    check::near(dram_dq_skew(3) * 1e12, (2.0 * 4005303368 / 4294967296.0 - 1) * 110 + (2.0 * 4000937544 / 4294967296.0 - 1) * 60,
                1e-9, "DQ3 with its board skew");
    for (int dq = 0; dq < 8; ++dq)
        check::truth(std::fabs(dram_dq_skew(dq)) <= dram_skew_limit + (dq > 0 ? board_skew_limit : 0), "within the limits");
    check::throws([] { dram_dq_skew(-1); }, "a negative DQ index");
}

CASE(strobe_lag_known_answer) {
    auto bits = prbs7(0x25, 64);
    double skew = -18e-12;
    ReadSide side = read_side(bits, 1700e-12, 210e-12, skew, 0);
    check::near(lag_of(side, skew, 64) / 1e-12, 1700 - 210 + 18, 1, "lag in ps");
}

CASE(strobe_lag_with_the_input_ahead_of_the_pad) {
    // an input that crosses before the pad must not pair with the next bit's crossing
    auto bits = prbs7(0x25, 64);
    ReadSide side = read_side(bits, 900e-12, -30e-12, 0, 0);
    check::near(lag_of(side, 0, 64) / 1e-12, 930, 1, "lag in ps");
}

CASE(strobe_lag_with_a_counted_switch_on) {
    // an idle below the strobe's hysteresis makes the preamble's first rise an edge of its own
    auto bits = prbs7(0x25, 64);
    ReadSide side = read_side(bits, 1700e-12, 210e-12, 0, -0.08);
    check::near(lag_of(side, 0, 64) / 1e-12, 1490, 1, "lag in ps");
}

CASE(strobe_lag_without_a_clock_fails) {
    auto bits = prbs7(0x25, 64);
    ReadSide side = read_side(bits, 1700e-12, 210e-12, 0, 0);
    for (double& value : side.clock.v) value = 0;
    check::throws([&] { lag_of(side, 0, 64); }, "a clock that never rises");
}

CASE(lag_in_its_whole_ui) {
    check::truth(lag_in_whole_ui(2.594 * ui, ui, 2), "2.594 UI lies in UI 2");
    check::truth(!lag_in_whole_ui(2.594 * ui, ui, 3), "not in UI 3");
    check::truth(!lag_in_whole_ui(1.98 * ui, ui, 2), "1.98 UI does not lie in UI 2");
    check::truth(!lag_in_whole_ui(-0.2 * ui, ui, 0), "a negative lag lies in no whole UI from 0");
}

int main(int argc, char** argv) { return check::main(argc, argv); }
