#include "lane/run.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/resource.h>
#include <thread>
#include <vector>

#include "common/corners.hpp"
#include "common/ngspice.hpp"
#include "common/prbs.hpp"
#include "common/skew.hpp"
#include "measure/waveform.hpp"

namespace fs = std::filesystem;

namespace orgalow {

namespace {

constexpr double ns = 1e-9, ps = 1e-12;
constexpr double ui = lane_ui, tck = 2 * ui;
constexpr double edge = 50 * ps;      // bench source edges
constexpr double bench_ohm = 50;      // bench logic source impedance
constexpr double eye_margin = 0.010;  // V on the correct side, at the sampler input and at the far end
constexpr int strobe_share = 8;       // DQ that share one strobe pair

// traffic
constexpr unsigned write_seed = 0x0e;  // 104 ones in the 208 bits of the write
constexpr unsigned read_seed = 0x25, left_seed = 0x4b, right_seed = 0x13;
constexpr int write_bits = 208, read_bits = 272;
constexpr int turnaround_write_bits = 16;  // the write that each read deck makes before its turnaround

// The read deck is the lane's longest run, so it carries no more bits than the rows need
// (160 written and 240 read are compared). Each ngspice run of the lane holds about 2.7 GB,
// so three decks a corner ran the machine out of memory when the corners ran at once.
constexpr int read_decks = 1, read_deck_bits = read_bits / read_decks;

// Write bits 8 to 39 train the far end's sampling offset and are not compared. Bits 40 to
// 199 are compared, and the last 8 are left out with the postamble.
constexpr int training_from = 8, training_to = 40, write_compare_to = 200;
constexpr int read_guard = 16;  // read bits left out of the compare at each end

// Strobe preambles. The write strobe switches on half a UI into a low slot and makes 4 edges
// before bit 0's, and the DRAM's read strobe toggles for 4 slots ahead of bit 0.
constexpr int write_preamble_edges = 4;
constexpr int read_preamble_slots = 4;

// txser: counted from R0, the first ck rising edge after the reset release, word k is taken
// on the wclk rising edge that follows the ck falling edge at R0 + (4.5 + 4k) tCK, and its bit
// n is launched by the ck edge at R0 + (7.5 + 4k + n/2) tCK, reaching q about 230 ps later.
// The words change 1 ns after the ck falling edge that makes wclk fall.
constexpr double txser_clock_to_q = 230 * ps;
constexpr int first_word = 1;  // words ahead of the burst: the strobe txser toggles through them, giving the preamble

struct Supplies {
    double vdd, vddq;
};

Supplies corner_supplies(const std::string& name) {
    const char* vdd = std::getenv("SIGNOFF_VDD");
    const char* vddq = std::getenv("SIGNOFF_VDDQ");
    if (vdd && vddq) return {std::stod(vdd), std::stod(vddq)};
    const CornerSetting& corner = corner_setting(name);
    return {corner.vdd, corner.vddq};
}

// Piecewise-linear source that holds each level until the next change
class Pwl {
public:
    explicit Pwl(double start) { points_.push_back({0, start}); }
    void set(double time, double value) {
        if (value == points_.back().second) return;
        if (time < points_.back().first) throw std::runtime_error("pwl: time runs backwards");
        points_.push_back({time, points_.back().second});
        points_.push_back({time + edge, value});
    }
    // The value of a behavioural source. A PWL voltage source makes each of its corners a
    // breakpoint, where ngspice cuts the step to a tenth of the next interval and restarts at
    // first order; the DRAM side's data, strobe and neighbours put some eight of them in every
    // UI of a read. A B source's pwl() sets none, and the truncation-error control still takes
    // small steps through each 50 ps edge that a node follows. Its pwl() carries the last
    // segment's slope on past the last point, so the last level is held out to 1 s.
    std::string expression() const {
        std::ostringstream out;
        out << "v=pwl(time";
        for (const auto& point : points_) out << ", " << point.first << ", " << point.second;
        out << ", 1, " << points_.back().second << ")";
        return out.str();
    }

private:
    std::vector<std::pair<double, double>> points_;
};

std::string fmt(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

struct Plan {
    bool read = true;  // a read follows the write

    // write
    double r0, release;
    std::vector<double> write_start;  // bit j leaves txser
    double dq_on, dq_off, dqs_on, dqs_off;

    // turnaround and read
    double clock_stop;  // the write serialisers' clock is gated off, while ck is low
    double idle, ctle_release, deser_release, preamble;
    std::vector<double> read_start;  // bit j leaves the DRAM-side driver, before the DQ's skew
    double dram_on, dram_off, stop;
    double write_from, write_to, read_from, read_to;
};

double word_change(double r0, int word) { return r0 + 2.5 * tck + 1 * ns + word * 4 * tck; }

// A write of `written` bits, and a read of `reading` bits after its turnaround
Plan plan_lane(int written, int reading) {
    Plan plan;
    bool read = reading > 0;
    plan.read = read;
    plan.r0 = 4 * tck;
    plan.release = plan.r0 - 0.35 * ns;  // while ck is low
    double bit0 = plan.r0 + (7.5 + 4 * first_word) * tck + txser_clock_to_q;
    for (int j = 0; j < written; ++j) plan.write_start.push_back(bit0 + j * ui);
    plan.dq_on = bit0 - 2 * tck;
    plan.dq_off = bit0 + (written + 2) * ui;
    plan.dqs_on = bit0 - (write_preamble_edges + 0.5) * ui;
    plan.dqs_off = bit0 + (written + 1.5) * ui;
    plan.write_from = plan.dqs_on - 1 * ns;
    plan.write_to = plan.dqs_off + 2 * ns;
    if (!read) {
        plan.clock_stop = plan.idle = plan.ctle_release = plan.deser_release = plan.preamble = 0;
        plan.dram_on = plan.dram_off = plan.read_from = plan.read_to = 0;
        plan.stop = plan.write_to + 0.5 * ns;
        return plan;
    }

    // The DQS receiver is held in reset (y low) from power-up through the write, so our own
    // strobe does not run the read samplers, and is released in the idle. deser4 is released
    // 3 ns later, both with the strobe at 0 V differential.
    plan.idle = plan.dqs_off + 3 * ns;
    plan.clock_stop = (std::floor((plan.dqs_off + 2 * ns) / tck) + 0.75) * tck;
    plan.ctle_release = plan.idle + 7 * ns;
    plan.deser_release = plan.idle + 10 * ns;
    plan.preamble = plan.idle + 20 * ns;
    for (int j = 0; j < reading; ++j) plan.read_start.push_back(plan.preamble + (read_preamble_slots + j) * ui);
    plan.dram_on = plan.preamble;
    plan.dram_off = plan.preamble + (read_preamble_slots + reading + 3) * ui;
    plan.read_from = plan.dram_on - 1 * ns;
    plan.read_to = plan.dram_off + 3 * ns;
    plan.stop = plan.read_to + 0.5 * ns;
    return plan;
}

struct Traffic {
    std::vector<bool> write, read, left, right;
};

Traffic traffic() {
    Traffic bits;
    bits.write = prbs7(write_seed, write_bits);
    bits.read = prbs7(read_seed, read_bits);
    bits.left = prbs7(left_seed, write_bits + read_bits + 64);
    bits.right = prbs7(right_seed, write_bits + read_bits + 64);
    return bits;
}

// The bits of read deck k: its share of the read burst, and the neighbours' bits moved on so
// that they stay in step with it
Traffic deck_traffic(const Traffic& all, int deck) {
    Traffic bits = all;
    long from = static_cast<long>(deck) * read_deck_bits;
    bits.read.assign(all.read.begin() + from, all.read.begin() + from + read_deck_bits);
    for (auto* side : {&bits.left, &bits.right}) side->erase(side->begin() + write_bits, side->begin() + write_bits + from);
    return bits;
}

std::string logic_source(const std::string& name, const std::string& node, const Pwl& wave) {
    return "b" + name + " " + node + "_src 0 " + wave.expression() + "\nr" + name + " " + node + "_src " + node + " " +
           fmt(bench_ohm) + "\n";
}

std::string code_sources(const std::string& prefix, int value, int width, double vdd) {
    std::ostringstream out;
    for (int bit = 0; bit < width; ++bit)
        out << "vcode_" << prefix << bit << " " << prefix << bit << "_src 0 " << ((value >> bit) & 1 ? vdd : 0) << "\n"
            << "rcode_" << prefix << bit << " " << prefix << bit << "_src " << prefix << bit << " " << bench_ohm << "\n";
    return out.str();
}

std::string nodes(const std::string& prefix, int width) {
    std::string text;
    for (int bit = 0; bit < width; ++bit) text += " " + prefix + std::to_string(bit);
    return text;
}

const char* saved_vectors =
    " v(fdq) v(fdqst) v(fdqsc) v(dq) v(dqs_t) v(dqs_c) v(xslice.outp) v(xslice.outn) v(xslice.clk) v(xslice.clkb)"
    " v(rq0) v(rq1) v(rq2) v(rq3) v(rwclk) v(fq0) v(fq1) v(fq2) v(fq3) v(fwclk)"
    " i(vvdd_txdq) i(vvddq_txdq) i(vvdd_txdqs) i(vvddq_txdqs) i(vvdd_rxdq) i(vvdd_rxdqs) i(vvdd_dly)"
    " i(vvdd_bias) i(vvddq_ref)";

std::string build_deck(const LaneSettings& settings, const LaneInputs& inputs, const Supplies& corner, const Plan& plan,
                       const Traffic& bits, double skew, const std::string& header, const std::string& netlist) {
    const Codes& codes = inputs.codes;
    double vdd = corner.vdd, vddq = corner.vddq;
    std::ostringstream deck;
    std::string root = fs::absolute(settings.root).string();
    deck << "Orgalow lane, corner " << settings.corner << "\n";
    if (!header.empty()) deck << ".include \"" << header << "\"\n";
    else deck << ".param vdd=" << vdd << " vddq=" << vddq << "\n";
    if (settings.standin)
        deck << ".param standin_dqs_delay=" << codes.dqs_delay << " standin_fd=" << codes.fd << "\n";
    deck << ".include \"" << netlist << "\"\n"
         << ".include \"" << root << "/cells/top/slice.spice\"\n"
         << ".include \"" << fs::absolute(fs::path(settings.root) / settings.channel).string() << "\"\n"
         << ".include \"" << settings.shared.copy(root + "/benches/lane/dram.spice") << "\"\n"
         << ".include \"" << settings.shared.copy(root + "/benches/lane/clock.spice") << "\"\n\n";

    // supplies, one for each path so that energy can be split
    for (const char* name : {"vdd_txdq", "vdd_txdqs", "vdd_rxdq", "vdd_rxdqs", "vdd_dly", "vdd_bias"})
        deck << "v" << name << " " << name << " 0 " << vdd << "\n";
    for (const char* name : {"vddq_txdq", "vddq_txdqs", "vddq_ref", "vddq_dram"})
        deck << "v" << name << " " << name << " 0 " << vddq << "\n";

    // clock and resets
    // ck rises at 0 mod tCK, plus the bench clock's two inverter delays
    deck << "vvdd_ck vdd_ck 0 " << vdd << "\n"
         << "vcksine ck_sine_src 0 sin(" << vdd / 2 << " " << vdd / 2 << " " << 1 / tck << " 0 0 0)\n"
         << "rcksine ck_sine_src ck_sine " << bench_ohm << "\n"
         << "vckbsine ckb_sine_src 0 sin(" << vdd / 2 << " " << vdd / 2 << " " << 1 / tck << " 0 0 180)\n"
         << "rckbsine ckb_sine_src ckb_sine " << bench_ohm << "\n"
         << "xclock vdd_ck 0 ck_sine ckb_sine ck_en ck ckb lane_clock\n";
    Pwl clock_enable(vdd);
    if (plan.read) clock_enable.set(plan.clock_stop, 0);
    deck << logic_source("cken", "ck_en", clock_enable);
    Pwl release(0), ctle_reset(0), deser_reset(0);  // the read side stays in reset without a read
    release.set(plan.release, vdd);
    if (plan.read) {
        ctle_reset.set(plan.ctle_release, vdd);
        deser_reset.set(plan.deser_release, vdd);
    }
    deck << logic_source("rstbtx", "rstb_tx", release) << logic_source("rstbdqs", "rstb_dqs", ctle_reset)
         << logic_source("rstbrx", "rstb_rx", deser_reset);

    // write words into txser, changed on wclk's falling edges
    std::vector<Pwl> data(8, Pwl(0));
    int written = static_cast<int>(plan.write_start.size());
    for (int j = 0; j < written; ++j)
        data[j % 8].set(word_change(plan.r0, first_word + j / 8), bits.write[j] ? vdd : 0);
    for (auto& wave : data) wave.set(word_change(plan.r0, first_word + written / 8), 0);
    for (int k = 0; k < 8; ++k) deck << logic_source("d" + std::to_string(k), "d" + std::to_string(k), data[k]);

    // enables: drive on a write, terminate on a read
    Pwl dq_enable(0), dqs_enable(0), odt(0);
    dq_enable.set(plan.dq_on, vdd);
    dq_enable.set(plan.dq_off, 0);
    dqs_enable.set(plan.dqs_on, vdd);
    dqs_enable.set(plan.dqs_off, 0);
    odt.set(plan.dqs_off + 1 * ns, vdd);
    deck << logic_source("oedq", "oe_dq", dq_enable) << logic_source("oedqs", "oe_dqs", dqs_enable)
         << logic_source("odt", "odt", odt);

    // DRAM side: the pull-down gates are on while we write (its ODT), off in the idle, and
    // the pull-up and pull-down gates carry the read's data and strobe slots. DQ's slots lag
    // the strobe's by the DRAM's skew.
    const char* lines[3] = {"dq", "dqst", "dqsc"};
    std::vector<Pwl> pull_up(3, Pwl(0)), pull_down(3, Pwl(vdd));
    if (plan.read)
        for (auto& wave : pull_down) wave.set(plan.dqs_off + 1 * ns, 0);
    const int reading = static_cast<int>(plan.read_start.size());
    for (int slot = -read_preamble_slots; plan.read && slot < reading + 3; ++slot) {
        double time = plan.preamble + (slot + read_preamble_slots) * ui;
        bool strobe = (slot + read_preamble_slots) % 2 == 0 && slot < reading + 2;
        bool high[3] = {slot >= 0 && slot < reading && bits.read[slot], strobe, !strobe};
        for (int line = 0; line < 3; ++line) {
            double when = line == 0 ? time + skew : time;
            pull_up[line].set(when, high[line] ? vdd : 0);
            pull_down[line].set(when, high[line] ? 0 : vdd);
        }
    }
    for (int line = 0; line < 3; ++line) {
        if (plan.read) {
            pull_up[line].set(plan.dram_off, 0);
            pull_down[line].set(plan.dram_off, 0);
        }
        deck << logic_source(std::string("drampu") + lines[line], std::string("dram_pu_") + lines[line], pull_up[line])
             << logic_source(std::string("drampd") + lines[line], std::string("dram_pd_") + lines[line],
                             pull_down[line]);
    }

    // aggressors: PRBS in the direction of DQ, 48 ohm sources into 48 ohm ends
    double swing = 2 * vddq / 3;
    for (int side = 0; side < 2; ++side) {
        const auto& pattern = side == 0 ? bits.left : bits.right;
        Pwl near(0), far(0);
        for (int j = 0; j < written; ++j) near.set(plan.write_start[j] + 0.5 * ns, pattern[j] ? swing : 0);
        near.set(plan.write_start.back() + ui + 0.5 * ns, 0);
        for (std::size_t j = 0; j < plan.read_start.size(); ++j)
            far.set(plan.read_start[j], pattern[write_bits + j] ? swing : 0);
        if (plan.read) far.set(plan.read_start.back() + ui, 0);
        std::string name = side == 0 ? "aggl" : "aggr";
        deck << "b" << name << "near " << name << "_near_src 0 " << near.expression() << "\n"
             << "r" << name << "near " << name << "_near_src " << name << "_near 48\n"
             << "b" << name << "far " << name << "_far_src 0 " << far.expression() << "\n"
             << "r" << name << "far " << name << "_far_src " << name << "_far 48\n";
    }

    // codes
    deck << code_sources("pd", codes.pd, 6, vdd) << code_sources("pu", codes.pu, 6, vdd)
         << code_sources("c", codes.vref, 6, vdd) << code_sources("dl", codes.dqs_delay, 7, vdd)
         << code_sources("fd", codes.fd, 5, vdd) << code_sources("dqvs", codes.dq_vs, 2, vdd)
         << code_sources("dqsvs", codes.dqs_vs, 2, vdd) << code_sources("afen", codes.afen, 1, vdd);

    // the slice, the channel and the far end
    deck << "\nxslice vdd_txdq vddq_txdq vdd_txdqs vddq_txdqs vdd_rxdq vdd_rxdqs vdd_dly vdd_bias vddq_ref 0\n"
         << "+ ck ckb rstb_tx" << nodes("d", 8) << " oe_dq oe_dqs odt\n+" << nodes("pd", 6) << nodes("pu", 6) << "\n+"
         << nodes("c", 6) << nodes("dl", 7) << "\n+" << nodes("fd", 5) << nodes("dqvs", 2) << nodes("dqsvs", 2)
         << " afen0 rstb_dqs rstb_rx\n"
         << "+ dq dqs_t dqs_c rq0 rq1 rq2 rq3 rwclk fq0 fq1 fq2 fq3 fwclk txwclk\n"
         << "+ rp0 rp1 rp2 rphase fp0 fp1 fp2 fphase orgalow_slice\n"
         << "xchannel dq fdq aggl_near aggl_far aggr_near aggr_far dqs_t fdqst dqs_c fdqsc 0 channel\n"
         << "xdram vddq_dram 0 dram_pu_dq dram_pd_dq dram_pu_dqst dram_pd_dqst dram_pu_dqsc dram_pd_dqsc"
         << " fdq fdqst fdqsc lane_dram pd_legs=" << inputs.setup.dram_pd_legs
         << " pu_legs=" << inputs.setup.dram_pu_legs << "\n";
    for (const char* load : {"rq0", "rq1", "rq2", "rq3", "rwclk", "rp0", "rp1", "rp2", "rphase", "fq0", "fq1", "fq2",
                             "fq3", "fwclk", "fp0", "fp1", "fp2", "fphase", "txwclk"})
        deck << "cload_" << load << " " << load << " 0 5f\n";  // read-side flops of the logic

    // KLU halves the time of this deck against the default sparse solver (40 ns runs at tt).
    // No device bypass: it cut the CPU time by a fifth, but in the whole lane at tt and ss it
    // lost the read (128 and 122 read errors, the strobe some 20 UI late) and moved ff's read
    // energy by 9 % (design note "Lane: a transistor run longer than the bench's time limit").
    // The truncation-error control takes steps of a few ps through the edges themselves.
    deck << "\n.options klu " << lane_transient.options << "\n.tran " << lane_transient.print_step << " "
         << fmt(plan.stop) << " 0 " << lane_transient.largest_step << "\n"
         << ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "save" << saved_vectors << "\nrun\n"
         << "wrdata lane.txt" << saved_vectors << "\n"
         << ".endc\n.end\n";
    return deck.str();
}

struct WriteResult {
    Tally tally;
    Training training;
    Eye eye;
    int bit0_edge = -1;
};

// Bit j of the write is sampled at the far end `offset` after strobe edge
// write_preamble_edges + j, the offset found once on the training bits with the margin.
WriteResult judge_write(const Table& table, const Plan& plan, const Traffic& bits, const Supplies& corner) {
    Waveform dq = waveform(table, "v(fdq)");
    Waveform strobe = difference(table, "v(fdqst)", "v(fdqsc)");
    auto edges = strobe_edges(strobe, 0.05, plan.write_from, plan.write_to);
    LevelCompare setup{&dq, &edges, write_preamble_edges, corner.vddq / 6, eye_margin};

    WriteResult result;
    result.bit0_edge = write_preamble_edges;
    result.training = train_offset(setup, bits.write, training_from, training_to, ui, 2.5 * ps);
    result.tally = compare_levels(setup, bits.write, training_to, write_compare_to, result.training.offset);

    Waveform above = dq;
    for (double& value : above.v) value -= setup.threshold;
    std::vector<Sample> samples;
    for (int j = training_to; j < write_compare_to; ++j) {
        std::size_t index = write_preamble_edges + j;
        if (index < edges.size()) samples.push_back({edges[index] + result.training.offset, bits.write[j]});
    }
    if (!samples.empty()) result.eye = eye_width(above, samples, ui, eye_margin);
    return result;
}

struct ReadResult {
    Tally rise, fall;
    Waveform input;                // sampler input difference
    std::vector<Sample> samples;   // each compared bit at its sampler clock edge
    Eye eye;
    double strobe_lag = 0;  // sampler clock after DQ at the sampler input, less the DRAM's skew, s
    bool lag_measured = false;
};

// Strobe path from the pad to the fall sampler's clock, less the DQ path from the pad to the
// sampler input, less the skew that the DRAM put between them
double measured_lag(const Table& table, const Plan& plan, const Supplies& corner, const Codes& codes, double skew) {
    Waveform pad_strobe = difference(table, "v(dqs_t)", "v(dqs_c)"), clock = waveform(table, "v(xslice.clkb)");
    Waveform pad = waveform(table, "v(dq)"), input = difference(table, "v(xslice.outp)", "v(xslice.outn)");
    LagWaves waves{&pad_strobe, &clock, corner.vdd / 2, &pad, (16 + codes.vref) / 174.0 * corner.vddq, &input};
    return strobe_lag(waves, plan.read_from, plan.read_to, plan.read_start.front(), plan.read_start.back(), ui, skew);
}

ReadResult judge_read(const Table& table, const Plan& plan, const Traffic& bits, const Supplies& corner,
                      const LaneInputs& inputs, double skew) {
    ReadResult result;
    ReadTiming timing{read_preamble_slots, inputs.setup.strobe_whole_ui};
    const long from = read_guard, to = static_cast<long>(plan.read_start.size()) - read_guard;
    double stop = plan.stop - 0.5 * ns;
    auto words = [&](const std::string& side) {
        std::vector<std::string> q;
        for (int bit = 0; bit < 4; ++bit) q.push_back("v(" + side + "q" + std::to_string(bit) + ")");
        return collect_words(table, "v(" + side + "wclk)", q, corner.vdd, plan.read_from, stop);
    };
    result.rise = compare_stream(words("r"), bits.read, first_word_bit(timing, Sampler::rise), 2, from, to);
    result.fall = compare_stream(words("f"), bits.read, first_word_bit(timing, Sampler::fall), 2, from, to);

    // eye at the sampler input, each bit at the clock edge that the plan gives it
    result.input = difference(table, "v(xslice.outp)", "v(xslice.outn)");
    std::vector<Sample>& samples = result.samples;
    for (Sampler sampler : {Sampler::rise, Sampler::fall}) {
        const char* clock = sampler == Sampler::rise ? "v(xslice.clk)" : "v(xslice.clkb)";
        auto times = crossings(waveform(table, clock), corner.vdd / 2, Edge::rising, plan.read_from, plan.read_to);
        for (std::size_t k = 0; k < times.size(); ++k) {
            long index = sampled_bit(timing, sampler, static_cast<long>(k));
            if (index >= from && index < to) samples.push_back({times[k], bits.read[index]});
        }
    }
    if (!samples.empty()) result.eye = eye_width(result.input, samples, ui, eye_margin);

    try {
        result.strobe_lag = measured_lag(table, plan, corner, inputs.codes, skew);
        result.lag_measured = true;
    } catch (const std::exception& error) {
        std::cerr << "lane: strobe lag not measured: " << error.what() << "\n";
    }
    return result;
}
// The eye over the bits of every read deck: the decks' sampler inputs laid end to end, 10 ns
// apart, with each deck's samples moved along with its waveform
Eye joined_eye(const std::vector<ReadResult>& decks) {
    Waveform all;
    std::vector<Sample> samples;
    double shift = 0;
    for (const ReadResult& deck : decks) {
        for (std::size_t k = 0; k < deck.input.t.size(); ++k) {
            all.t.push_back(deck.input.t[k] + shift);
            all.v.push_back(deck.input.v[k]);
        }
        for (const Sample& sample : deck.samples) samples.push_back({sample.time + shift, sample.bit});
        shift = all.t.back() + 10 * ns;
    }
    if (samples.empty()) return Eye{};
    return eye_width(all, samples, ui, eye_margin);
}

double child_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

LaneReadTraffic lane_read_traffic() {
    Traffic bits = traffic();
    LaneReadTraffic read;
    read.read = bits.read;
    read.left.assign(bits.left.begin() + write_bits, bits.left.begin() + write_bits + read_bits);
    read.right.assign(bits.right.begin() + write_bits, bits.right.begin() + write_bits + read_bits);
    read.preamble_slots = read_preamble_slots;
    read.deck_bits = read_deck_bits;
    read.guard = read_guard;
    return read;
}

bool LaneResult::lag_agrees(int strobe_whole_ui) const {
    return lag_measured && lag_in_whole_ui(strobe_lag, ui, strobe_whole_ui);
}

LaneResult run_lane(const LaneSettings& settings, const LaneInputs& inputs, double skew) {
    Supplies corner = corner_supplies(settings.corner);
    auto wall_start = std::chrono::steady_clock::now();

    // The write burst in one deck, and the read burst in read_decks more, each after a short
    // write and the turnaround, so every read still comes right after a write. All run at
    // once, each in one ngspice thread.
    Plan write_plan = plan_lane(write_bits, 0);
    Plan read_plan = plan_lane(turnaround_write_bits, read_deck_bits);
    Traffic bits = traffic();
    std::vector<Traffic> read_bits_of;
    for (int deck = 0; deck < read_decks; ++deck) read_bits_of.push_back(deck_traffic(bits, deck));
    struct Run {
        std::string folder, deck, log;
        bool ok = true;
    };
    std::vector<Run> runs(1 + read_decks);
    runs[0].folder = settings.work + "/write";
    runs[0].deck = build_deck(settings, inputs, corner, write_plan, bits, skew, settings.header, settings.netlist);
    for (int deck = 0; deck < read_decks; ++deck) {
        runs[1 + deck].folder = settings.work + "/read" + std::to_string(deck + 1);
        runs[1 + deck].deck =
            build_deck(settings, inputs, corner, read_plan, read_bits_of[deck], skew, settings.header, settings.netlist);
    }

    LaneResult result;
    if (!settings.judge_only) {
        double before = child_cpu_seconds();
        std::vector<std::thread> threads;
        for (auto& run : runs) {
            fs::create_directories(run.folder);
            threads.emplace_back([&run] { run.ok = run_ngspice(run.folder, "lane", run.deck, &run.log); });
        }
        for (auto& thread : threads) thread.join();
        result.cpu_seconds = child_cpu_seconds() - before;
        for (auto& run : runs)
            if (!run.ok) throw std::runtime_error("ngspice failed, see " + run.folder + "/lane.log");
    }
    Table write_table = read_wrdata(runs[0].folder + "/lane.txt");
    std::vector<Table> read_tables;
    std::vector<ReadResult> reads;
    for (int deck = 0; deck < read_decks; ++deck) {
        read_tables.push_back(read_wrdata(runs[1 + deck].folder + "/lane.txt"));
        reads.push_back(judge_read(read_tables.back(), read_plan, read_bits_of[deck], corner, inputs, skew));
    }

    WriteResult write = judge_write(write_table, write_plan, bits, corner);
    result.write = write.tally;
    result.write_training = write.training;
    result.write_eye = write.eye;
    result.write_bit0_edge = write.bit0_edge;
    for (const ReadResult& read : reads) {
        result.read_rise.compared += read.rise.compared;
        result.read_rise.errors += read.rise.errors;
        result.read_fall.compared += read.fall.compared;
        result.read_fall.errors += read.fall.errors;
    }
    result.read_eye = joined_eye(reads);

    // every deck's strobe lag must land in the plan's whole UI; the first is printed
    result.strobe_lag = reads.front().strobe_lag;
    result.lag_measured = true;
    for (const ReadResult& read : reads) {
        result.lag_measured = result.lag_measured && read.lag_measured;
        if (read.lag_measured && !lag_in_whole_ui(read.strobe_lag, ui, inputs.setup.strobe_whole_ui))
            result.strobe_lag = read.strobe_lag;
    }

    // energy of each supply and path over its burst
    double vdd = corner.vdd, vddq = corner.vddq;
    auto pj = [](const Table& table, const std::string& current, double volts, const Plan& plan, int count) {
        double from = plan.read ? plan.read_from : plan.write_from, to = plan.read ? plan.read_to : plan.write_to;
        return supply_energy(table, current, volts, from, to) / count * 1e12;
    };
    result.write_dq_vdd = pj(write_table, "i(vvdd_txdq)", vdd, write_plan, write_bits);
    result.write_dq_vddq = pj(write_table, "i(vvddq_txdq)", vddq, write_plan, write_bits);
    result.write_strobe = (pj(write_table, "i(vvdd_txdqs)", vdd, write_plan, write_bits) +
                           pj(write_table, "i(vvddq_txdqs)", vddq, write_plan, write_bits)) /
                          strobe_share;
    for (const Table& read_table : read_tables) {
        result.read_dq += pj(read_table, "i(vvdd_rxdq)", vdd, read_plan, read_bits);
        result.read_vref += pj(read_table, "i(vvddq_ref)", vddq, read_plan, read_bits);
        result.read_delay += pj(read_table, "i(vvdd_dly)", vdd, read_plan, read_bits);
        result.read_bias += pj(read_table, "i(vvdd_bias)", vdd, read_plan, read_bits);
        result.read_strobe += pj(read_table, "i(vvdd_rxdqs)", vdd, read_plan, read_bits) / strobe_share;
    }
    result.ones = static_cast<int>(std::count(bits.write.begin(), bits.write.end(), true));
    result.write_bits = write_bits;
    result.read_bits = read_bits;
    result.simulated_bits = write_bits + read_decks * turnaround_write_bits + read_bits;
    result.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count();

    // A run with an error, or a lag outside the plan's whole UI, keeps its waveforms so that
    // it can be judged again with judge_only.
    bool clean = result.errors() == 0 && result.lag_agrees(inputs.setup.strobe_whole_ui);
    if (!settings.keep && !settings.judge_only && clean)
        for (auto& run : runs) fs::remove(run.folder + "/lane.txt");
    return result;
}

void print_lane(const LaneSettings& settings, const LaneInputs& inputs, double skew, const LaneResult& result) {
    const Codes& codes = inputs.codes;
    std::printf("lane at %s: %d bits written in one deck, of which %d train the far end's sampling offset and %d "
                "are compared; %d read in %d more decks of %d, each after a %d-bit write and the turnaround, with "
                "the middle %d of each compared; the strobe pair and its receiver count 1/%d per DQ\n",
                settings.corner.c_str(), result.write_bits, training_to - training_from, write_compare_to - training_to,
                result.read_bits, read_decks, read_deck_bits, turnaround_write_bits, read_deck_bits - 2 * read_guard,
                strobe_share);
    std::printf("codes: pd %d, pu %d, DQ%d's dqs_delay %d, vref %d, fd %d; dq_vs %d, dqs_vs %d, afen %d; DRAM legs %d "
                "down and %d up\n",
                codes.pd, codes.pu, lane_dq, codes.dqs_delay, codes.vref, codes.fd, codes.dq_vs, codes.dqs_vs, codes.afen,
                inputs.setup.dram_pd_legs, inputs.setup.dram_pu_legs);
    std::printf("bits_sent = %d\n", result.write_bits + result.read_bits);
    std::printf("bits = %d\n", result.bits());
    std::printf("errors = %d\n", result.errors());
    std::printf("write_bits = %d\nwrite_errors = %d\n", result.write.compared, result.write.errors);
    std::printf("read_bits = %d\nread_errors = %d\nread_rise_errors = %d\nread_fall_errors = %d\n",
                result.read_rise.compared + result.read_fall.compared, result.read_rise.errors + result.read_fall.errors,
                result.read_rise.errors, result.read_fall.errors);
    std::printf("write_training_passed = %d\nwrite_offset_ps = %.1f\nwrite_training_window_ps = %.1f\n",
                result.write_training.found ? 1 : 0, result.write_training.offset / ps, result.write_training.window / ps);
    std::printf("write_bit0_edge = %d\n", result.write_bit0_edge);
    std::printf("write_eye_ui = %.4f\nwrite_left_margin_ui = %.4f\nwrite_right_margin_ui = %.4f\n",
                result.write_eye.width / ui, result.write_eye.left_margin / ui, result.write_eye.right_margin / ui);
    std::printf("eye_width_ui = %.4f\n", result.read_eye.width / ui);
    std::printf("left_margin_ui = %.4f\nright_margin_ui = %.4f\nsampling_in_eye = %d\n", result.read_eye.left_margin / ui,
                result.read_eye.right_margin / ui, result.read_eye.open ? 1 : 0);
    std::printf("eye_centre_ps = %.1f\n", result.read_eye.centre / ps);
    std::printf("DRAM-side DQS-to-DQ skew of DQ%d (mt19937 seed %u), positive with DQ after DQS\n", lane_dq,
                dram_skew_seed);
    std::printf("dram_skew_ps = %.1f\n", skew / ps);
    std::printf("strobe_whole_ui = %d\n", inputs.setup.strobe_whole_ui);
    if (result.lag_measured) std::printf("strobe_lag_ui = %.3f\n", result.strobe_lag / ui);
    else std::printf("strobe lag not measured on the read waveforms\n");
    std::printf("write energy with traffic chosen at %d ones in %d bits (%.1f %%)\n", result.ones, result.write_bits,
                100.0 * result.ones / result.write_bits);
    std::printf("write_dq_vdd_pj_per_bit = %.4f\nwrite_dq_vddq_pj_per_bit = %.4f\nwrite_strobe_pj_per_bit = %.4f\n",
                result.write_dq_vdd, result.write_dq_vddq, result.write_strobe);
    std::printf("write_pj_per_bit = %.4f\n", result.write_dq_vdd + result.write_dq_vddq + result.write_strobe);
    std::printf("read_dq_pj_per_bit = %.4f\nread_vref_pj_per_bit = %.4f\nread_delay_pj_per_bit = %.4f\n"
                "read_bias_pj_per_bit = %.4f\nread_strobe_pj_per_bit = %.4f\n",
                result.read_dq, result.read_vref, result.read_delay, result.read_bias, result.read_strobe);
    std::printf("read_pj_per_bit = %.4f\n",
                result.read_dq + result.read_vref + result.read_delay + result.read_bias + result.read_strobe);
    if (result.cpu_seconds >= 0) {
        std::printf("ngspice CPU time of every deck over the %d bits that they simulate, %.0f s on the clock\n",
                    result.simulated_bits, result.wall_seconds);
        std::printf("lane_cpu_s = %.1f\n", result.cpu_seconds);
        std::printf("cpu_s_per_bit = %.2f\n", result.cpu_seconds / result.simulated_bits);
    } else
        std::printf("no simulation in this run, so no CPU time\n");
}

}  // namespace orgalow
