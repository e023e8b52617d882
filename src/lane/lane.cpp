// Whole-lane run: a write burst to the far end and a read burst back, on one transistor deck.
// The deck is written here from the corner's codes, run in ngspice, and judged bit by bit
// with the eye and crossing-time code in src/measure.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <numeric>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "common/ngspice.hpp"
#include "lane/codes.hpp"
#include "lane/prbs.hpp"
#include "measure/eye.hpp"
#include "measure/waveform.hpp"

namespace fs = std::filesystem;
using namespace orgalow;

namespace {

constexpr double ns = 1e-9, ps = 1e-12;
constexpr double ui = 625 * ps, tck = 2 * ui;
constexpr double edge = 50 * ps;            // bench source edges
constexpr double bench_ohm = 50;            // bench logic source impedance
constexpr double eye_margin = 0.010;        // V on the correct side, at the sampler input
constexpr int write_bits = 176, read_bits = 320;
constexpr int turnaround_write_bits = 16;  // the write that the read deck makes before its turnaround
constexpr int write_guard = 8, read_guard = 16;  // bits left out of the compare at each end
constexpr int strobe_share = 8;             // DQ that share one strobe pair
constexpr int latency_search = 40;          // bits of latency searched, well under PRBS7's 127

// txser: counted from R0, the first ck rising edge after the reset release, word k is taken
// on the wclk rising edge that follows the ck falling edge at R0 + (4.5 + 4k) tCK, and its bit
// n is launched by the ck edge at R0 + (7.5 + 4k + n/2) tCK, reaching q about 230 ps later.
// The words change 1 ns after the ck falling edge that makes wclk fall. deser4 updates q0..q3
// on the strobe edge that makes its wclk fall, so they are read on wclk's rising edge.
constexpr double txser_clock_to_q = 230 * ps;
constexpr int first_word = 1;  // words ahead of the burst: the strobe txser toggles through them, giving the preamble

struct Settings {
    std::string corner = "tt";
    std::string root = ".";
    std::string work;
    std::string codes = "benches/lane-codes.txt";
    std::string channel = "channel/channel.spice";
    std::string section;  // of the codes file; the corner's by default
    std::vector<std::string> standin;  // blocks taken from benches/standin, or "all"
    bool keep = false;
    bool judge_only = false;  // judge the waveforms that a kept run left, without simulating
};

struct Corner {
    double vdd, vddq;
};

Corner corner_supplies(const std::string& name) {
    const char* vdd = std::getenv("SIGNOFF_VDD");
    const char* vddq = std::getenv("SIGNOFF_VDDQ");
    if (vdd && vddq) return {std::stod(vdd), std::stod(vddq)};
    static const std::map<std::string, Corner> table = {{"tt", {1.8, 1.2}}, {"ss", {1.71, 1.14}}, {"ff", {1.89, 1.26}}};
    auto found = table.find(name);
    if (found == table.end()) throw std::runtime_error("unknown corner " + name);
    return found->second;
}

// Piecewise-linear source that holds each level until the next change.
class Pwl {
public:
    explicit Pwl(double start) { points_.push_back({0, start}); }
    void set(double time, double value) {
        if (value == points_.back().second) return;
        if (time < points_.back().first) throw std::runtime_error("pwl: time runs backwards");
        points_.push_back({time, points_.back().second});
        points_.push_back({time + edge, value});
    }
    std::string text() const {
        std::ostringstream out;
        out << "pwl(";
        for (const auto& point : points_) out << " " << point.first << " " << point.second;
        out << ")";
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
    std::vector<double> read_start;  // bit j leaves the DRAM-side driver
    double dram_on, dram_off, stop;
    double write_from, write_to, read_from, read_to;
};

double word_change(double r0, int word) { return r0 + 2.5 * tck + 1 * ns + word * 4 * tck; }

// A write of `written` bits, and a read after its turnaround when `read` is set.
Plan plan_lane(int written, bool read) {
    Plan plan;
    plan.read = read;
    plan.r0 = 4 * tck;
    plan.release = plan.r0 - 0.35 * ns;  // while ck is low
    double bit0 = plan.r0 + (7.5 + 4 * first_word) * tck + txser_clock_to_q;
    for (int j = 0; j < written; ++j) plan.write_start.push_back(bit0 + j * ui);
    plan.dq_on = bit0 - 2 * tck;
    plan.dq_off = bit0 + (written + 2) * ui;
    // strobe slots alternate high (even) and low (odd); switch it in the middle of low slots
    plan.dqs_on = bit0 - 4.5 * ui;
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
    // strobe does not run the read samplers, and is released in the idle; deser4 is released
    // 3 ns later, both with the strobe at 0 V differential.
    plan.idle = plan.dqs_off + 3 * ns;
    plan.clock_stop = (std::floor((plan.dqs_off + 2 * ns) / tck) + 0.75) * tck;
    plan.ctle_release = plan.idle + 7 * ns;
    plan.deser_release = plan.idle + 10 * ns;
    plan.preamble = plan.idle + 20 * ns;
    for (int j = 0; j < read_bits; ++j) plan.read_start.push_back(plan.preamble + (4 + j) * ui);
    plan.dram_on = plan.preamble;
    plan.dram_off = plan.preamble + (4 + read_bits + 3) * ui;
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
    bits.write = prbs7(0x7f, write_bits);
    bits.read = prbs7(0x25, read_bits);
    bits.left = prbs7(0x4b, write_bits + read_bits + 64);
    bits.right = prbs7(0x13, write_bits + read_bits + 64);
    return bits;
}

std::string logic_source(const std::string& name, const std::string& node, const Pwl& wave) {
    return "v" + name + " " + node + "_src 0 " + wave.text() + "\nr" + name + " " + node + "_src " + node + " " +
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

std::string build_deck(const Settings& settings, const Codes& codes, const Corner& corner, const Plan& plan,
                       const Traffic& bits, const std::string& header, const std::string& netlist) {
    double vdd = corner.vdd, vddq = corner.vddq;
    std::ostringstream deck;
    std::string root = fs::absolute(settings.root).string();
    deck << "Orgalow lane, corner " << settings.corner << "\n";
    if (!header.empty()) deck << ".include \"" << header << "\"\n";
    else deck << ".param vdd=" << vdd << " vddq=" << vddq << "\n";
    if (!settings.standin.empty())
        deck << ".param standin_dqs_delay=" << codes.get("dqs_delay", 0, 127) << " standin_fd=" << codes.get("fd", 0, 31)
             << "\n";
    deck << ".include \"" << netlist << "\"\n"
         << ".include \"" << root << "/cells/top/slice.spice\"\n"
         << ".include \"" << fs::absolute(fs::path(settings.root) / settings.channel).string() << "\"\n"
         << ".include \"" << root << "/benches/lane/dram.spice\"\n"
         << ".include \"" << root << "/benches/lane/clock.spice\"\n\n";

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
    // the pull-up and pull-down gates carry the read's data and strobe slots
    const char* lines[3] = {"dq", "dqst", "dqsc"};
    std::vector<Pwl> pull_up(3, Pwl(0)), pull_down(3, Pwl(vdd));
    if (plan.read)
        for (auto& wave : pull_down) wave.set(plan.dqs_off + 1 * ns, 0);
    for (int slot = -4; plan.read && slot < read_bits + 3; ++slot) {
        double time = plan.preamble + (slot + 4) * ui;
        bool strobe = slot % 2 == 0 && slot < read_bits + 2;
        bool high[3] = {slot >= 0 && slot < read_bits && bits.read[slot], strobe, !strobe};
        for (int line = 0; line < 3; ++line) {
            pull_up[line].set(time, high[line] ? vdd : 0);
            pull_down[line].set(time, high[line] ? 0 : vdd);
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
        deck << "v" << name << "near " << name << "_near_src 0 " << near.text() << "\n"
             << "r" << name << "near " << name << "_near_src " << name << "_near 48\n"
             << "v" << name << "far " << name << "_far_src 0 " << far.text() << "\n"
             << "r" << name << "far " << name << "_far_src " << name << "_far 48\n";
    }

    // codes
    deck << code_sources("pd", codes.get("pd", 0, 63), 6, vdd) << code_sources("pu", codes.get("pu", 0, 63), 6, vdd)
         << code_sources("c", codes.get("vref", 0, 63), 6, vdd) << code_sources("dl", codes.get("dqs_delay", 0, 127), 7, vdd)
         << code_sources("fd", codes.get("fd", 0, 31), 5, vdd) << code_sources("dqvs", codes.get("dq_vs", 0, 3), 2, vdd)
         << code_sources("dqsvs", codes.get("dqs_vs", 0, 3), 2, vdd) << code_sources("afen", codes.get("afen", 0, 1), 1, vdd);

    // the slice, the channel and the far end
    deck << "\nxslice vdd_txdq vddq_txdq vdd_txdqs vddq_txdqs vdd_rxdq vdd_rxdqs vdd_dly vdd_bias vddq_ref 0\n"
         << "+ ck ckb rstb_tx" << nodes("d", 8) << " oe_dq oe_dqs odt\n+" << nodes("pd", 6) << nodes("pu", 6) << "\n+"
         << nodes("c", 6) << nodes("dl", 7) << "\n+" << nodes("fd", 5) << nodes("dqvs", 2) << nodes("dqsvs", 2)
         << " afen0 rstb_dqs rstb_rx\n"
         << "+ dq dqs_t dqs_c rq0 rq1 rq2 rq3 rwclk fq0 fq1 fq2 fq3 fwclk txwclk orgalow_slice\n"
         << "xchannel dq fdq aggl_near aggl_far aggr_near aggr_far dqs_t fdqst dqs_c fdqsc 0 channel\n"
         << "xdram vddq_dram 0 dram_pu_dq dram_pd_dq dram_pu_dqst dram_pd_dqst dram_pu_dqsc dram_pd_dqsc"
         << " fdq fdqst fdqsc lane_dram pd_legs=" << codes.get("dram_pd_legs", 1, 200)
         << " pu_legs=" << codes.get("dram_pu_legs", 1, 200) << "\n";
    for (const char* load : {"rq0", "rq1", "rq2", "rq3", "rwclk", "fq0", "fq1", "fq2", "fq3", "fwclk", "txwclk"})
        deck << "cload_" << load << " " << load << " 0 5f\n";  // read-side flops of the logic

    // KLU halves the time of this deck against the default sparse solver (40 ns runs at tt).
    // Device bypass took a third off the load time, but the runs with it stopped with a time
    // step too small in a pad diode, before pad_esd moved to the kit's ESD diodes, and it has
    // not been tried since. 10 ps print step and 20 ps largest step: the
    // truncation-error control takes steps of a few ps through the edges themselves.
    deck << "\n.options klu\n.tran 10p " << fmt(plan.stop) << " 0 20p\n"
         << ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "save v(fdq) v(fdqst) v(fdqsc) v(xslice.outp) v(xslice.outn) v(xslice.clk) v(xslice.clkb)"
         << " v(rq0) v(rq1) v(rq2) v(rq3) v(rwclk) v(fq0) v(fq1) v(fq2) v(fq3) v(fwclk)"
         << " i(vvdd_txdq) i(vvddq_txdq) i(vvdd_txdqs) i(vvddq_txdqs) i(vvdd_rxdq) i(vvdd_rxdqs) i(vvdd_dly)"
         << " i(vvdd_bias) i(vvddq_ref)\n"
         << "run\n"
         << "wrdata lane.txt v(fdq) v(fdqst) v(fdqsc) v(xslice.outp) v(xslice.outn) v(xslice.clk) v(xslice.clkb)"
         << " v(rq0) v(rq1) v(rq2) v(rq3) v(rwclk) v(fq0) v(fq1) v(fq2) v(fq3) v(fwclk)"
         << " i(vvdd_txdq) i(vvddq_txdq) i(vvdd_txdqs) i(vvddq_txdqs) i(vvdd_rxdq) i(vvdd_rxdqs) i(vvdd_dly)"
         << " i(vvdd_bias) i(vvddq_ref)\n"
         << ".endc\n.end\n";
    return deck.str();
}

// Best alignment of received bits with the sent ones: received[k] is compared with
// sent[k * stride + shift] where that index lies in [from, to). Returns errors and count.
struct Match {
    int shift = 0, errors = 0, compared = 0;
};

Match align(const std::vector<bool>& received, const std::vector<bool>& sent, int stride, int from, int to,
            int shift_low, int shift_high) {
    Match best;
    best.errors = -1;
    for (int shift = shift_low; shift <= shift_high; ++shift) {
        Match match{shift, 0, 0};
        for (std::size_t k = 0; k < received.size(); ++k) {
            long index = static_cast<long>(k) * stride + shift;
            if (index < from || index >= to) continue;
            ++match.compared;
            match.errors += received[k] != sent[index];
        }
        if (match.compared == 0) continue;
        if (best.errors < 0 || match.errors < best.errors ||
            (match.errors == best.errors && match.compared > best.compared))
            best = match;
    }
    if (best.errors < 0) throw std::runtime_error("align: nothing to compare");
    return best;
}

double integrate(const Table& table, const std::string& current, double volts, double from, double to) {
    const auto& time = table.columns[0];
    const auto& amps = table.column(current);
    double charge = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double a = std::max(time[i - 1], from), b = std::min(time[i], to);
        if (b <= a) continue;
        charge += 0.5 * (amps[i - 1] + amps[i]) * (b - a);
    }
    return -charge * volts;  // a source's current is negative when it delivers power
}

struct WriteResult {
    int errors, compared;
    double eye_ui;
    int bit0_edge;  // far-end strobe edge, from the first, that last precedes bit 0's sampling point
    double offset;  // sampling point after the strobe crossings, s
};

// Bit j is sampled at edge j - shift plus the offset; a negative offset lies after the edge
// before, so the edge that last precedes bit 0's sampling point is this one.
int bit0_edge(int shift, double offset) { return -shift + static_cast<int>(std::floor(offset / ui)); }

WriteResult judge_write(const Table& table, const Plan& plan, const Traffic& bits, const Corner& corner) {
    Waveform dq = waveform(table, "v(fdq)");
    Waveform strobe = difference(table, "v(fdqst)", "v(fdqsc)");
    double threshold = corner.vddq / 6;
    auto edges = strobe_edges(strobe, 0.05, plan.write_from, plan.write_to);
    if (edges.size() < static_cast<std::size_t>(write_bits))
        throw std::runtime_error("write: only " + std::to_string(edges.size()) + " strobe edges at the far end");

    // search the sampling offset after each strobe crossing
    const double step = 5 * ps;
    std::vector<Match> matches;
    std::vector<double> offsets;
    for (double offset = -ui; offset <= ui + 1e-15; offset += step) {
        std::vector<bool> received;
        for (double time : edges) received.push_back(dq.at(time + offset) > threshold);
        matches.push_back(align(received, bits.write, 1, write_guard, write_bits - write_guard, -latency_search, latency_search));
        offsets.push_back(offset);
    }
    int best_start = -1, best_length = 0;
    for (std::size_t i = 0; i < matches.size();) {
        if (matches[i].errors != 0) {
            ++i;
            continue;
        }
        std::size_t end = i;
        while (end + 1 < matches.size() && matches[end + 1].errors == 0 && matches[end + 1].shift == matches[i].shift) ++end;
        if (static_cast<int>(end - i + 1) > best_length) {
            best_length = end - i + 1;
            best_start = i;
        }
        i = end + 1;
    }
    WriteResult result;
    if (best_start >= 0) {
        const Match& centre = matches[best_start + best_length / 2];
        double offset = offsets[best_start + best_length / 2];
        result = {centre.errors, centre.compared, (best_length - 1) * step / ui, bit0_edge(centre.shift, offset), offset};
    } else {
        auto fewest = std::min_element(matches.begin(), matches.end(),
                                       [](const Match& a, const Match& b) { return a.errors < b.errors; });
        double offset = offsets[fewest - matches.begin()];
        result = {fewest->errors, fewest->compared, 0, bit0_edge(fewest->shift, offset), offset};
    }
    return result;
}

struct ReadResult {
    int errors, compared;
    Eye eye;
};

std::vector<bool> words(const Table& table, const std::string& side, const Plan& plan, double vdd) {
    Waveform wclk = waveform(table, "v(" + side + "wclk)");
    auto reads = crossings(wclk, vdd / 2, Edge::rising, plan.read_from, plan.stop - 0.5 * ns);
    std::vector<bool> stream;
    for (double time : reads)
        for (int bit = 0; bit < 4; ++bit)
            stream.push_back(waveform(table, "v(" + side + "q" + std::to_string(bit) + ")").at(time) > vdd / 2);
    return stream;
}

ReadResult judge_read(const Table& table, const Plan& plan, const Traffic& bits, const Corner& corner) {
    ReadResult result{0, 0, {}};
    Match rise = align(words(table, "r", plan, corner.vdd), bits.read, 2, read_guard, read_bits - read_guard, -latency_search, latency_search);
    Match fall = align(words(table, "f", plan, corner.vdd), bits.read, 2, read_guard, read_bits - read_guard, -latency_search, latency_search);
    if ((rise.shift - fall.shift) % 2 == 0)
        throw std::runtime_error("read: both samplers line up with the same bits (rise: shift " +
                                 std::to_string(rise.shift) + ", " + std::to_string(rise.errors) + " errors in " +
                                 std::to_string(rise.compared) + "; fall: shift " + std::to_string(fall.shift) + ", " +
                                 std::to_string(fall.errors) + " errors in " + std::to_string(fall.compared) + ")");
    result.errors = rise.errors + fall.errors;
    result.compared = rise.compared + fall.compared;

    // eye at the sampler input, each bit from its own sampler's clock edge
    Waveform input = difference(table, "v(xslice.outp)", "v(xslice.outn)");
    std::vector<Sample> samples;
    for (const char* clock : {"v(xslice.clk)", "v(xslice.clkb)"}) {
        auto times = crossings(waveform(table, clock), corner.vdd / 2, Edge::rising, plan.read_from, plan.read_to);
        std::vector<bool> decided;
        for (double time : times) decided.push_back(input.at(time) > 0);
        Match match = align(decided, bits.read, 2, read_guard, read_bits - read_guard, -latency_search, latency_search);
        for (std::size_t k = 0; k < times.size(); ++k) {
            long index = static_cast<long>(k) * 2 + match.shift;
            if (index >= read_guard && index < read_bits - read_guard) samples.push_back({times[k], bits.read[index]});
        }
    }
    result.eye = eye_width(input, samples, ui, eye_margin);
    return result;
}

Settings parse(int argc, char** argv) {
    Settings settings;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--corner") settings.corner = value();
        else if (arg == "--root") settings.root = value();
        else if (arg == "--work") settings.work = value();
        else if (arg == "--codes") settings.codes = value();
        else if (arg == "--channel") settings.channel = value();
        else if (arg == "--section") settings.section = value();
        else if (arg == "--standin") {
            std::stringstream list(value());
            for (std::string block; std::getline(list, block, ',');) settings.standin.push_back(block);
        }
        else if (arg == "--keep") settings.keep = true;
        else if (arg == "--judge-only") settings.judge_only = true;
        else throw std::runtime_error("unknown argument " + arg);
    }
    return settings;
}

const std::vector<std::string> lane_blocks = {"txser",  "lvstl_drv", "pad_esd",  "bias_gen", "afctle",
                                               "vref_dac", "dqs_dly", "sa_latch", "deser4"};

// Development runs by hand: the named blocks as behavioural stand-ins, the rest from cells/,
// and the kit's typical models, which the bench's DRAM side needs in any case.
std::string mixed_netlist(const Settings& settings, const std::string& work, bool* needs_models) {
    std::string root = fs::absolute(settings.root).string(), text = "* stand-ins and cells for a development run\n";
    text += ".include \"" + root + "/benches/standin/digital.spice\"\n";
    bool all = settings.standin.size() == 1 && settings.standin[0] == "all";
    for (const auto& block : settings.standin)
        if (!all && std::find(lane_blocks.begin(), lane_blocks.end(), block) == lane_blocks.end())
            throw std::runtime_error("no stand-in for " + block);
    *needs_models = true;  // the bench's DRAM side is made of the kit's transistors
    for (const auto& block : lane_blocks) {
        bool standin = all || std::find(settings.standin.begin(), settings.standin.end(), block) != settings.standin.end();
        text += ".include \"" + root + (standin ? "/benches/standin/" : "/cells/") + block + ".spice\"\n";
    }
    write_text(work + "/standin.spice", text);
    return work + "/standin.spice";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Settings settings = parse(argc, argv);
        const char* signoff_dir = std::getenv("SIGNOFF_DIR");
        const char* signoff_header = std::getenv("SIGNOFF_HEADER");
        const char* signoff_netlist = std::getenv("SIGNOFF_NETLIST");
        if (const char* corner = std::getenv("SIGNOFF_CORNER")) settings.corner = corner;
        std::string work = !settings.work.empty() ? settings.work
                           : signoff_dir          ? std::string(signoff_dir)
                                                  : "build/lane/" + settings.corner;
        fs::create_directories(work);
        work = fs::absolute(work).string();

        // the sign-off command sets its own; by hand, the project's .spiceinit
        setenv("SPICE_USERINIT_DIR", fs::absolute(fs::path(settings.root) / "spice").c_str(), 0);

        std::string header, netlist;
        if (!settings.standin.empty()) {
            bool needs_models = false;
            netlist = mixed_netlist(settings, work, &needs_models);
            if (needs_models) {
                if (settings.corner != "tt") throw std::runtime_error("development runs with transistors are at tt only");
                write_text(work + "/header.spice", kit_models("tt") + "\n.temp 27\n.param vdd=1.8 vddq=1.2\n");
                header = work + "/header.spice";
            }
        } else {
            if (!signoff_header || !signoff_netlist)
                throw std::runtime_error("transistor runs take their models and cells from signoff (make lane)");
            header = signoff_header;
            netlist = signoff_netlist;
        }

        Corner corner = corner_supplies(settings.corner);
        std::string section = settings.section;
        if (section.empty())
            section = settings.standin.size() == 1 && settings.standin[0] == "all" ? "standin-" + settings.corner
                                                                                   : settings.corner;
        Codes codes = read_codes(settings.root + "/" + settings.codes, section);
        // Two decks of the same lane, simulated at once, each in one ngspice thread: the write
        // burst, and a shorter write followed by the turnaround and the read burst. The read
        // still comes right after a write, and the two take about half the time of one deck.
        Plan write_plan = plan_lane(write_bits, false);
        Plan read_plan = plan_lane(turnaround_write_bits, true);
        Traffic bits = traffic();
        struct Run {
            std::string folder, deck, log;
            bool ok = true;
        };
        Run runs[2];
        runs[0].folder = work + "/write";
        runs[0].deck = build_deck(settings, codes, corner, write_plan, bits, header, netlist);
        runs[1].folder = work + "/read";
        runs[1].deck = build_deck(settings, codes, corner, read_plan, bits, header, netlist);
        if (!settings.judge_only) {
            std::vector<std::thread> threads;
            for (auto& run : runs) {
                fs::create_directories(run.folder);
                threads.emplace_back([&run] { run.ok = run_ngspice(run.folder, "lane", run.deck, &run.log); });
            }
            for (auto& thread : threads) thread.join();
            for (auto& run : runs)
                if (!run.ok) {
                    std::cerr << "lane: ngspice failed, see " << run.folder << "/lane.log\n";
                    return 1;
                }
        }
        Table write_table = read_wrdata(runs[0].folder + "/lane.txt");
        Table read_table = read_wrdata(runs[1].folder + "/lane.txt");
        if (!settings.keep && !settings.judge_only)
            for (auto& run : runs) fs::remove(run.folder + "/lane.txt");

        WriteResult write = judge_write(write_table, write_plan, bits, corner);
        ReadResult read = judge_read(read_table, read_plan, bits, corner);

        double vdd = corner.vdd, vddq = corner.vddq;
        auto pj = [&](const Table& table, const std::string& current, double volts, double from, double to, int count) {
            return integrate(table, current, volts, from, to) / count * 1e12;
        };
        double write_dq_vdd = pj(write_table, "i(vvdd_txdq)", vdd, write_plan.write_from, write_plan.write_to, write_bits);
        double write_dq_vddq = pj(write_table, "i(vvddq_txdq)", vddq, write_plan.write_from, write_plan.write_to, write_bits);
        double write_strobe = (pj(write_table, "i(vvdd_txdqs)", vdd, write_plan.write_from, write_plan.write_to, write_bits) +
                               pj(write_table, "i(vvddq_txdqs)", vddq, write_plan.write_from, write_plan.write_to, write_bits)) /
                              strobe_share;
        double read_dq = pj(read_table, "i(vvdd_rxdq)", vdd, read_plan.read_from, read_plan.read_to, read_bits);
        double read_vref = pj(read_table, "i(vvddq_ref)", vddq, read_plan.read_from, read_plan.read_to, read_bits);
        double read_delay = pj(read_table, "i(vvdd_dly)", vdd, read_plan.read_from, read_plan.read_to, read_bits);
        double read_bias = pj(read_table, "i(vvdd_bias)", vdd, read_plan.read_from, read_plan.read_to, read_bits);
        double read_strobe = pj(read_table, "i(vvdd_rxdqs)", vdd, read_plan.read_from, read_plan.read_to, read_bits) / strobe_share;

        std::printf("lane at %s: %d bits written in one deck; %d read in another, after a %d-bit write and the "
                    "turnaround; the strobe pair and its receiver count 1/%d per DQ\n",
                    settings.corner.c_str(), write_bits, read_bits, turnaround_write_bits, strobe_share);
        std::printf("bits_sent = %d\n", write_bits + read_bits);
        std::printf("bits = %d\n", write.compared + read.compared);
        std::printf("errors = %d\n", write.errors + read.errors);
        std::printf("write_bits = %d\nwrite_errors = %d\nread_bits = %d\nread_errors = %d\n", write.compared,
                    write.errors, read.compared, read.errors);
        std::printf("write_eye_ui = %.4f\nwrite_offset_ps = %.1f\nwrite_bit0_edge = %d\n", write.eye_ui,
                    write.offset / ps, write.bit0_edge);
        std::printf("eye_width_ui = %.4f\n", read.eye.width / ui);
        std::printf("left_margin_ui = %.4f\nright_margin_ui = %.4f\nsampling_in_eye = %d\n", read.eye.left_margin / ui,
                    read.eye.right_margin / ui, read.eye.open ? 1 : 0);
        std::printf("eye_centre_ps = %.1f\n", read.eye.centre / ps);
        std::printf("write_dq_vdd_pj_per_bit = %.4f\nwrite_dq_vddq_pj_per_bit = %.4f\nwrite_strobe_pj_per_bit = %.4f\n",
                    write_dq_vdd, write_dq_vddq, write_strobe);
        std::printf("write_pj_per_bit = %.4f\n", write_dq_vdd + write_dq_vddq + write_strobe);
        std::printf("read_dq_pj_per_bit = %.4f\nread_vref_pj_per_bit = %.4f\nread_delay_pj_per_bit = %.4f\n"
                    "read_bias_pj_per_bit = %.4f\nread_strobe_pj_per_bit = %.4f\n",
                    read_dq, read_vref, read_delay, read_bias, read_strobe);
        std::printf("read_pj_per_bit = %.4f\n", read_dq + read_vref + read_delay + read_bias + read_strobe);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane: " << error.what() << "\n";
        return 1;
    }
}
