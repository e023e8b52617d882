#include <cmath>
#include <complex>
#include <string>
#include <vector>

#include "check.hpp"
#include "common/prbs.hpp"
#include "logicbench/analysis.hpp"
#include "logicbench/dram.hpp"
#include "logicbench/scan.hpp"
#include "logicbench/txser.hpp"
#include "model/training.hpp"

using namespace orgalow;
using namespace orgalow::logicbench;
using orgalow::model::TracePoint;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ui = 625e-12;

std::vector<bool> passing(int size, const std::vector<std::pair<int, int>>& runs) {
    std::vector<bool> pass(size, false);
    for (auto [first, last] : runs)
        for (int k = first; k <= last; ++k) pass[k] = true;
    return pass;
}

// A write burst as the logic document gives it: strobe enable 10 UI and DQ enable 2 UI
// before bit 0, the strobe low for 6 UI and then toggling, both enables 6 UI past the last bit.
std::vector<LineBit> clean_write(const std::vector<Word>& words, int preamble_edges = 4, int data_late = 0) {
    std::vector<LineBit> line(4);
    int length = 16 * static_cast<int>(words.size());
    for (int k = -10; k < length + 6 + 4; ++k) {
        LineBit bit;
        bit.oe_dqs = k < length + 6;
        bit.oe_dq = k >= -2 && k < length + 6;
        bit.receiver_held = true;
        if (k >= -preamble_edges && k < length) bit.dqs = (k + preamble_edges) % 2 == 0;
        int j = k - data_late;
        if (j >= 0 && j < length)
            for (int i = 0; i < dq_count; ++i) bit.dq[i] = (words[j / 16][i] >> (j % 16)) & 1;
        line.push_back(bit);
    }
    return line;
}

std::vector<Word> two_words() {
    Word one{}, two{};
    for (int i = 0; i < dq_count; ++i) {
        one[i] = static_cast<std::uint16_t>(0x8e35 + 0x1111 * i) | 1;
        two[i] = static_cast<std::uint16_t>(0x5ac3 ^ (0x0f0f * i));
    }
    return {one, two};
}

// Clipped-run step of one DQ: DQ0's Vref run 0..9 is clipped, the others' are not. Each Vref
// code gets a window of 2W + 1 = 5 delay codes around `centre`, of which `widths[v]` pass
// from the window's start.
std::vector<TracePoint> clip_trace(const std::vector<int>& widths, int centre) {
    std::vector<TracePoint> trace;
    TracePoint vref_point{1, {}, {}, {}, 0};
    vref_point.delay.fill(64);
    vref_point.delay[0] = centre;
    trace.push_back(vref_point);
    for (int v = 0; v < static_cast<int>(widths.size()); ++v)
        for (int k = 0; k < 5; ++k) {
            TracePoint point{2, {}, {}, {}, 0};
            point.vref.fill(30);
            point.vref[0] = v;
            point.delay.fill(64);
            point.delay[0] = centre - 2 + k;
            point.pass = k < widths[v] ? 1u : 0u;
            trace.push_back(point);
        }
    return trace;
}

logicbench::TrainingView clip_view() {
    logicbench::TrainingView view;
    view.window = 2;
    view.vref_run.fill({20, 40});
    view.vref_run[0] = {0, 9};
    return view;
}

model::Response step(double swing, double tau, double length = 8e-9) {
    model::Response r;
    r.step = 1e-12;
    r.head.resize(static_cast<std::size_t>(length / r.step));
    for (std::size_t k = 0; k < r.head.size(); ++k) r.head[k] = swing * (1 - std::exp(-(k * r.step) / tau));
    r.final_value = swing;
    return r;
}

// A clean read path: 350 mV steps of 80 ps, a single-pole CTLE, no crosstalk, a strobe path of
// 1 ns plus 10 ps a code.
model::Parameters clean_line() {
    model::Parameters p;
    p.corner = "test";
    p.high_level = 0.35;
    p.dq_rise = step(0.35, 80e-12);
    p.dq_fall = step(-0.35, 80e-12);
    p.crosstalk_left = step(0, 80e-12, 6e-9);
    p.crosstalk_right = step(0, 80e-12, 6e-9);
    p.strobe_true_rise = step(0.35, 80e-12);
    p.strobe_true_fall = step(-0.35, 80e-12);
    p.strobe_comp_rise = step(0.35, 80e-12);
    p.strobe_comp_fall = step(-0.35, 80e-12);
    p.strobe_comp_release = step(-0.35, 80e-12);
    p.ctle.gain = 1;
    p.ctle.zero_hz = 1e12;
    p.ctle.poles = {std::complex<double>(-2 * pi * 8e9, 0)};
    p.vos_dfe = {-0.010, -0.027, -0.054, -0.117};
    p.vos_hold = {0.029, 0.049, 0.073, 0.139};
    p.feedback_rise.fill(700e-12);
    p.feedback_fall.fill(700e-12);
    p.offset_step = 0.02;
    p.offset_step_time = 100e-12;
    for (int k = 0; k < 128; ++k) p.strobe_rise[k] = p.strobe_fall[k] = 1e-9 + k * 10e-12;
    p.aperture = 20e-12;
    p.aperture_middle = 10e-12;
    for (int k = 0; k < 64; ++k) p.vref_volts[k] = (16 + k) / 174.0 * p.vddq;
    return p;
}

TrainedCodes clean_codes() {
    TrainedCodes codes;
    codes.delay.fill(64);
    codes.vref.fill(9);  // 0.177 V, the middle of the 350 mV swing
    codes.fd.fill(0);
    return codes;
}

}  // namespace

CASE(runs_keep_the_ends_apart) {
    auto runs = pass_runs(passing(128, {{0, 9}, {101, 127}}));
    check::truth(runs.size() == 2, "two runs, not one across the ends");
    check::truth(runs[0].first == 0 && runs[0].last == 9 && runs[1].first == 101 && runs[1].last == 127, "run bounds");
    check::truth(widest(runs).first == 101 && widest(runs).width() == 27, "the run at the top end is the widest");
    check::truth(pass_runs(passing(128, {})).empty() && widest({}).width() == 0, "nothing passes");
}

CASE(end_runs_of_a_split_eye) {
    EndRuns ends = end_runs(pass_runs(passing(128, {{0, 20}, {40, 80}, {100, 127}})));
    check::truth(ends.low == 21 && ends.high == 28 && ends.between == 41, "21 and 28 at the ends, 41 between");
    ends = end_runs(pass_runs(passing(128, {{5, 20}, {40, 127}})));
    check::truth(ends.low == 0 && ends.high == 88 && ends.between == 16, "no run at code 0");
    ends = end_runs(pass_runs(passing(128, {{0, 127}})));
    check::truth(ends.low == 128 && ends.high == 128 && ends.between == 0, "one run over the whole line");
}

CASE(widest_run_in_both_orders) {
    auto narrow_first = pass_runs(passing(128, {{10, 14}, {40, 48}}));
    auto wide_first = pass_runs(passing(128, {{10, 18}, {40, 44}}));
    check::truth(widest(narrow_first).first == 40 && widest(narrow_first).width() == 9, "wider run second");
    check::truth(widest(wide_first).first == 10 && widest(wide_first).width() == 9, "wider run first");
    check::truth(widest(pass_runs(passing(128, {{10, 14}, {40, 44}}))).first == 10, "a tie keeps the first");
}

CASE(placement_margin) {
    auto runs = pass_runs(passing(128, {{10, 30}, {60, 70}}));
    check::truth(place(runs, 12).inside() && place(runs, 12).margin == 2 && place(runs, 12).run.first == 10, "near the start");
    check::truth(place(runs, 68).margin == 2 && place(runs, 68).run.first == 60, "near the end of the second run");
    check::truth(place(runs, 20).margin == 10, "the middle");
    check::truth(!place(runs, 45).inside() && !place(runs, 0).inside(), "between and before the runs");
}

CASE(clipped_rule_replays_a_trace) {
    std::vector<int> rising = {1, 2, 3, 5, 5, 4, 3, 2, 1, 0};
    auto replay = replay_clipped_rule(clip_trace(rising, 64), clip_view());
    check::truth(replay[0].clipped && !replay[1].clipped, "only DQ0's run is clipped");
    check::truth(replay[0].widths == rising, "the widths of DQ0's windows");
    check::truth(replay[0].chosen == 3, "the middle of Vref 3 and 4, got " + std::to_string(replay[0].chosen));

    std::vector<int> falling(rising.rbegin(), rising.rend());
    replay = replay_clipped_rule(clip_trace(falling, 64), clip_view());
    check::truth(replay[0].chosen == 5, "reversed, the middle of Vref 5 and 6, got " + std::to_string(replay[0].chosen));

    // with the window's first code below code 0, that point never counts
    replay = replay_clipped_rule(clip_trace(rising, 1), clip_view());
    check::truth(replay[0].widths[3] == 4 && replay[0].chosen == 3, "a point below code 0 breaks the run");
}

CASE(clipped_rule_refuses_a_short_trace) {
    auto trace = clip_trace({1, 2, 3, 5, 5, 4, 3, 2, 1, 0}, 64);
    auto short_trace = trace;
    short_trace.pop_back();
    check::throws([&] { replay_clipped_rule(short_trace, clip_view()); }, "a point missing");
    trace[7].vref[0] = 8;
    check::throws([&] { replay_clipped_rule(trace, clip_view()); }, "DQ0 at a Vref code outside its sweep");
}

CASE(write_found_on_a_clean_line) {
    auto words = two_words();
    WriteOnLine w = find_write(clean_write(words), words);
    check::truth(w.bit0 == 14, "bit 0 at UI 14 of the line, got " + std::to_string(w.bit0));
    check::truth(w.wrong_bits == 0, "no wrong bit, " + w.text());
    check::truth(w.bit0_edge == 4, "bit 0 on strobe edge 4, got " + std::to_string(w.bit0_edge));
    check::truth(w.lead_dq == 2 && w.lead_dqs == 10 && w.tail_dq == 6 && w.tail_dqs == 6, "enable timing, " + w.text());
    check::truth(w.strobe_ends_low && w.receiver_free == 0, "strobe ends low with the receiver held");
}

CASE(write_slipped_by_a_byte_fails) {
    auto words = two_words();
    WriteOnLine w = find_write(clean_write(words, 4, 8), words);
    check::truth(w.bit0_edge == 12, "bit 0 on strobe edge 12, got " + std::to_string(w.bit0_edge));
    check::truth(w.wrong_bits > 0 && w.lead_dq == 10, "data past the strobe burst, " + w.text());
}

CASE(write_with_a_short_preamble_fails) {
    auto words = two_words();
    WriteOnLine w = find_write(clean_write(words, 2), words);
    check::truth(w.bit0_edge == 2 && w.wrong_bits == 0, "two preamble edges put bit 0 on edge 2, " + w.text());
    auto line = clean_write(words);
    for (auto& bit : line) bit.receiver_held = false;
    check::truth(find_write(line, words).receiver_free == 48, "UIs of our strobe with the receiver free");
}

CASE(write_missing_from_the_line) {
    auto words = two_words();
    check::truth(find_write({}, words).bit0 < 0, "an empty line");
    auto line = clean_write(words);
    for (auto& bit : line) bit.oe_dq = false;
    check::truth(find_write(line, words).bit0 < 0, "a line never enabled");
    line = clean_write(words);
    line.resize(30);
    WriteOnLine cut = find_write(line, words);
    check::truth(cut.bit0 == 14 && cut.wrong_bits >= 16, "a burst cut short counts its missing bits, " + cut.text());
}

CASE(wrong_bits_counts_each_bit) {
    check::truth(wrong_bits(0x0000, 0xffff) == 16, "every bit");
    check::truth(wrong_bits(0x8001, 0x0001) == 1 && wrong_bits(0x0001, 0x8001) == 1, "bit 15 in both orders");
    check::truth(wrong_bits(0x10000 | 0x1234, 0x1234) == 0, "bits above 15 are not the burst's");
}

CASE(dram_bursts_follow_the_seeds) {
    model::Parameters p = clean_line();
    model::ReadPath path(p, 1 / ui);
    Dram dram(&path);
    dram.set_dead(0x04);
    dram.command(10e-9);
    path.advance(40e-9);
    dram.command(40e-9);
    for (int i = 0; i < dq_count; ++i) {
        auto stream = prbs7(model::read_seeds[i + 1], 32);
        std::uint16_t first = 0, second = 0;
        for (int k = 0; k < 16; ++k) {
            first |= static_cast<std::uint16_t>(stream[k] << k);
            second |= static_cast<std::uint16_t>(stream[16 + k] << k);
        }
        if (i == 2) first = second = 0;
        check::truth(dram.burst(0, i) == first && dram.burst(1, i) == second, "DQ" + std::to_string(i) + " bursts");
    }
}

// With no skew, the middle of a clean eye lies where the clock plus the aperture middle meets
// the middle of a data slot at the CTLE output: 1 ns + 10 ps c + 10 ps after the strobe's zero
// crossing, 55.5 ps after its edge, against the output delay plus half a UI, modulo a UI.
CASE(scan_finds_the_clean_eye) {
    model::Parameters p = clean_line();
    model::ReadPath path(p, 1 / ui);
    for (int line = 0; line < dq_count + 2; ++line) path.set_skew(line, 0);
    CodeScan scan = scan_delay_codes(path, 0, clean_codes(), 4);
    check::truth(scan.bits[0] == 64, "every bit of the four bursts judged once at each code");
    double strobe = 80e-12 * std::log(2.0);
    double code = (path.output_delay() + ui / 2 - strobe - 1e-9 - 10e-12 + 2 * ui) / 10e-12;
    for (int i = 0; i < dq_count; ++i) {
        Run run = place(pass_runs(scan.pass[i]), static_cast<int>(std::lround(code))).run;
        check::truth(run.width() >= 30 && run.width() <= 62, "DQ" + std::to_string(i) + " eye of " + std::to_string(run.width()) + " codes");
        check::near((run.first + run.last) / 2.0, code, 3, "DQ" + std::to_string(i) + " middle of the eye (codes)");
    }
}

CASE(scan_of_a_dead_line_passes_nowhere) {
    model::Parameters p = clean_line();
    model::ReadPath path(p, 1 / ui);
    CodeScan scan = scan_delay_codes(path, 0x01, clean_codes(), 4);
    check::truth(pass_runs(scan.pass[0]).empty(), "the dead DQ0 passes nowhere");
    check::truth(!pass_runs(scan.pass[1]).empty(), "DQ1 passes");
    TrainedCodes high = clean_codes();
    high.vref.fill(63);
    scan = scan_delay_codes(path, 0, high, 4);
    check::truth(pass_runs(scan.pass[3]).empty(), "a threshold above the high level passes nowhere");
}

// The logic and the bench's txser at one phase: the write reaches the line with bit 0 on
// strobe edge 4, as the logic document gives it.
CASE(write_through_the_logic) {
    model::Parameters p = clean_line();
    model::LogicSession logic(p, nullptr);
    logic.set_comparators([](int, int, int) { return std::make_pair(false, false); });
    logic.release_reset();
    Txser tx(&logic);
    auto words = two_words();
    tx.start(400e-12, 1);
    logic.write(words);
    check::truth(logic.run_until([&] { return !logic.tx_rstb(); }, 80), "txser reset again after the write");
    logic.run(2);
    tx.stop();
    WriteOnLine w = find_write(tx.line, words);
    check::truth(w.bit0 >= 0 && w.wrong_bits == 0, "both words on the line, " + w.text());
    check::truth(w.bit0_edge == 4, "bit 0 on strobe edge 4, " + w.text());
}

int main(int argc, char** argv) { return check::main(argc, argv); }
