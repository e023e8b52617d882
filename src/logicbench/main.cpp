// Logic bench: the Verilated logic closes its ZQ and training loops around the link model
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <iostream>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "common/ngspice.hpp"
#include "logicbench/analysis.hpp"
#include "logicbench/dram.hpp"
#include "logicbench/scan.hpp"
#include "logicbench/txser.hpp"
#include "model/characterise.hpp"
#include "model/readpath.hpp"
#include "model/training.hpp"

namespace fs = std::filesystem;
using namespace orgalow;
using namespace orgalow::model;
using namespace orgalow::logicbench;

namespace {

constexpr double ps = 1e-12, ns = 1e-9;
constexpr double bit_rate = 1.6e9;
constexpr long step_margin = 64;     // cycles a step may run past its own time-out before the bench calls it hung
constexpr int read_wait = 40;        // cycles from rd_req to rd_valid, with room
constexpr int zq_reference = 42;     // ZQ_VREF at reset
constexpr int scan_reads = 8;
constexpr unsigned open_pin_seed = 7;
constexpr int sequence_training = 3;
constexpr int reg_reset_cycles = 0x10;
constexpr int delay_default = 64, vref_default = 19, fd_default = 16;

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

std::string hex(unsigned value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%04x", value);
    return text;
}

// Checks counted by case, misses printed as they come
class Report {
public:
    explicit Report(std::vector<std::string> names) {
        for (auto& name : names) cases_.push_back({std::move(name), 0, 0, 0});
    }

    bool expect(int number, bool ok, const std::string& what) {
        Tally& tally = cases_.at(number - 1);
        ++tally.checks;
        if (!ok) {
            ++tally.failures;
            std::printf("  miss, case %d (%s): %s\n", number, tally.name.c_str(), what.c_str());
        }
        return ok;
    }
    void add_seconds(int number, double seconds) { cases_.at(number - 1).seconds += seconds; }

    void summary() const {
        int checks = 0, failures = 0;
        double seconds = 0;
        std::printf("\ncase                                   checks  failures  CPU s\n");
        for (std::size_t k = 0; k < cases_.size(); ++k) {
            const Tally& t = cases_[k];
            std::printf("  %2zu %-34s %6d  %8d  %5.1f%s\n", k + 1, t.name.c_str(), t.checks, t.failures, t.seconds,
                        t.failures ? "  (miss)" : "");
            checks += t.checks;
            failures += t.failures;
            seconds += t.seconds;
        }
        std::printf("cases_cpu_s = %.1f\n", seconds);
        std::printf("checks = %d\nfailures = %d\n", checks, failures);
    }

private:
    struct Tally {
        std::string name;
        int checks, failures;
        double seconds;
    };
    std::vector<Tally> cases_;
};

// A read path with the bench's DRAM on it and the logic around it
struct Slice {
    explicit Slice(const ReadPath& fresh) : base(fresh), path(fresh), dram(&path), logic(fresh.parameters(), &path) {
        base.keep_history(false);
        path.keep_history(false);
        logic.set_read_command([this](double t) { dram.command(t); });
    }
    ReadPath base;  // as it was before the run, for the model's eye scans
    ReadPath path;
    Dram dram;
    LogicSession logic;
};

struct Sequence {
    bool zq_ended = false, ended = false;
    long zq_cycles = 0, cycles = 0, reads = 0, zq_bound = 0, train_bound = 0;
    double seconds = 0;
};

// Start-up sequence with the registers given. Each step is bounded by its own time-out, read
// from the logic, plus a margin; a step that reaches its bound leaves the sequence unended.
Sequence run_sequence(Slice& s, const Registers& registers) {
    double begin = cpu_seconds();
    LogicSession& logic = s.logic;
    logic.keep_trace(true);
    logic.release_reset();
    logic.write_register(reg::reads_per_point, registers.reads_per_point);
    logic.write_register(reg::train_window, registers.train_window);
    logic.write_register(reg::afe, registers.dq_vs | registers.dqs_vs << 2 | (registers.afen ? 16 : 0));
    Sequence seq;
    seq.zq_bound = (logic.read_register(reg_reset_cycles) & 0xff) + logic.read_register(reg::zq_timeout) + step_margin;
    seq.train_bound = 1024L * logic.read_register(reg::train_timeout) + step_margin;

    long start = logic.cycles();
    logic.start();
    seq.zq_ended = logic.run_until([&] { return logic.sequence_step() >= sequence_training; }, seq.zq_bound);
    seq.zq_cycles = logic.cycles() - start;
    if (seq.zq_ended) seq.ended = logic.run_until([&] { return logic.done(); }, seq.train_bound);
    seq.cycles = logic.cycles() - start;
    seq.reads = logic.read_commands();
    seq.seconds = cpu_seconds() - begin;
    std::printf("  sequence: ZQ step %ld cycles, whole sequence %ld cycles, %ld reads, %.1f CPU s%s\n", seq.zq_cycles,
                seq.cycles, seq.reads, seq.seconds,
                !seq.zq_ended ? " (ZQ step still running at its bound)" : !seq.ended ? " (training still running at its bound)" : "");
    return seq;
}

void expect_sequence(Report& report, int number, const Sequence& seq) {
    report.expect(number, seq.zq_ended,
                  "the ZQ step ends within its time-out and the reset step, " + std::to_string(seq.zq_bound) + " cycles");
    report.expect(number, seq.ended,
                  "the sequence reaches done within the training time-out, " + std::to_string(seq.train_bound) + " cycles more");
}

TrainedCodes trained(const LogicSession& logic) {
    TrainedCodes c;
    for (int i = 0; i < dq_count; ++i) {
        c.delay[i] = logic.delay(i);
        c.vref[i] = logic.vref(i);
        c.fd[i] = logic.fd(i);
    }
    return c;
}

// Asks for `count` controller reads, one rd_req a cycle apart, and waits for their words.
std::vector<LogicSession::ReadWord> controller_reads(Slice& s, int count, bool* served) {
    std::size_t before = s.logic.read_words().size();
    for (int k = 0; k < count; ++k) s.logic.request_read();
    *served = s.logic.run_until([&] { return s.logic.read_words().size() >= before + count; }, read_wait * count);
    s.logic.run(2);
    const auto& all = s.logic.read_words();
    return {all.begin() + before, all.end()};
}

// Every bit of every word at rd_data against the burst that the DRAM sent, one check a DQ.
// Returns the wrong bits found at each bit position.
std::array<int, 16> compare_reads(Report& report, int number, const Slice& s, const std::vector<LogicSession::ReadWord>& words,
                                  unsigned skip, const std::string& label) {
    std::array<int, 16> at{};
    for (const auto& word : words)
        for (int i = 0; i < dq_count; ++i) {
            if ((skip >> i) & 1) continue;
            std::uint16_t sent = s.dram.burst(word.read, i);
            for (int j = 0; j < 16; ++j) at[j] += ((word.data[i] >> j) & 1) != ((sent >> j) & 1u);
            int wrong = wrong_bits(word.data[i], sent);
            report.expect(number, wrong == 0,
                          label + ": DQ" + std::to_string(i) + " of read " + std::to_string(word.read) + " has " +
                              std::to_string(wrong) + " wrong bits (" + hex(word.data[i]) + " against " + hex(sent) + ")");
        }
    return at;
}

// The model's eye at the trained codes: each DQ's delay code must sit inside a passing run of
// the scan, at least a quarter of that run from its nearer end.
CodeScan expect_eyes(Report& report, int number, Slice& s, unsigned skip, const std::string& label) {
    TrainedCodes codes = trained(s.logic);
    CodeScan scan = scan_delay_codes(s.base, skip, codes, scan_reads);
    const Parameters& p = s.base.parameters();
    std::printf("  DQ  delay  vref  fd  latency  model eye (delay codes, %d reads, 10 mV)   trained code from its middle\n",
                scan_reads);
    for (int i = 0; i < dq_count; ++i) {
        if ((skip >> i) & 1) continue;
        auto runs = pass_runs(scan.pass[i]);
        Placement at = place(runs, codes.delay[i]);
        int latency = s.logic.read_register(reg::latency + i) & 0xf;
        std::string text = "runs";
        for (const Run& run : runs) text += " " + std::to_string(run.first) + ".." + std::to_string(run.last);
        if (runs.empty()) text = "no passing code";
        if (at.inside())
            std::printf("  %d  %5d  %4d  %2d  %7d  %-42s %+.1f ps\n", i, codes.delay[i], codes.vref[i], codes.fd[i], latency,
                        text.c_str(), (p.strobe_rise[codes.delay[i]] - p.strobe_rise[at.run.middle()]) / ps);
        else
            std::printf("  %d  %5d  %4d  %2d  %7d  %-42s outside\n", i, codes.delay[i], codes.vref[i], codes.fd[i], latency,
                        text.c_str());
        report.expect(number, at.inside() && 4 * at.margin >= at.run.width(),
                      label + ": DQ" + std::to_string(i) + " sampling point at delay code " + std::to_string(codes.delay[i]) +
                          (at.inside() ? ", " + std::to_string(at.margin) + " codes inside its eye of " +
                                             std::to_string(at.run.width())
                                       : ", outside its eye"));
    }
    return scan;
}

void expect_no_flag(Report& report, int number, const LogicSession& logic, unsigned expected, const std::string& label) {
    for (int i = 0; i < dq_count; ++i) {
        bool flagged = (logic.train_timeout() >> i) & 1, want = (expected >> i) & 1;
        report.expect(number, flagged == want,
                      label + ": DQ" + std::to_string(i) + (flagged ? " flagged" : " not flagged") + " by training");
    }
}

struct Bench {
    const Parameters& p;
    ReadPath base;
    Report report;
    TrainedCodes nominal_codes;

    explicit Bench(const Parameters& parameters)
        : p(parameters),
          base(parameters, bit_rate),
          report({"nominal", "open ZQ pin", "dead channel", "eye split by the line's ends", "strobe stopped after postamble",
                  "clipped Vref run", "D1 single read after a write", "D2 two reads in a row", "D3 every bit of a burst",
                  "D4 write bit 0 at clock phases"}) {}

    void run() {
        nominal_and_data();
        open_zq_pin();
        dead_channel();
        split_eye();
        clipped_vref();
        report.summary();
    }

    void print_training(Slice& s) {
        std::printf("  DQ  delay_run  vref_run  flag  skew\n");
        for (int i = 0; i < dq_count; ++i) {
            int delay_run = s.logic.read_register(reg::delay_run + i) & 0xff;
            int vref_run = s.logic.read_register(reg::vref_run + i);
            std::printf("  %d  %9d  %3d..%-3d  %4s  %+.1f ps\n", i, delay_run, vref_run & 0x3f, (vref_run >> 8) & 0x3f,
                        (s.logic.train_timeout() >> i) & 1 ? "yes" : "no", s.base.skew(i + 1) / ps);
        }
    }

    // Case 1 on its own slice, which then carries cases 5, 7 to 10.
    void nominal_and_data() {
        double begin = cpu_seconds();
        std::printf("\ncase 1, nominal: default registers, the model's skews\n");
        Slice s(base);
        Sequence seq = run_sequence(s, Registers{});
        expect_sequence(report, 1, seq);
        LogicSession& logic = s.logic;
        report.expect(1, !logic.zq_fail() && !logic.zq_timeout(), "ZQ ends without its fail or time-out flag");

        // the last pull-down code whose pad lies above the reference, the last pull-up code whose node lies below it
        int pd = -1, pu = -1;
        for (int k = 0; k < 64; ++k)
            if (p.zq_pd_q(k, zq_reference)) pd = k;
        for (int k = 0; k < 64 && pd >= 0; ++k)
            if (!p.zq_pu_q(pd, k, zq_reference)) pu = k;
        std::printf("  ZQ: pd %d, pu %d; the replicas cross the reference at pd %d, pu %d\n", logic.pd(), logic.pu(), pd, pu);
        report.expect(1, logic.pd() == pd && logic.pu() == pu,
                      "ZQ codes pd " + std::to_string(logic.pd()) + ", pu " + std::to_string(logic.pu()) +
                          " against the replicas' crossing at " + std::to_string(pd) + ", " + std::to_string(pu));
        expect_no_flag(report, 1, logic, 0, "nominal");
        print_training(s);
        expect_eyes(report, 1, s, 0, "nominal");
        nominal_codes = trained(logic);

        bool served = false;
        auto words = controller_reads(s, 4, &served);
        report.expect(1, served && words.size() == 4, "four controller reads give four words at rd_valid");
        compare_reads(report, 1, s, words, 0, "read after training");
        report.add_seconds(1, cpu_seconds() - begin);

        stage_collect(s);
        reads_in_a_row(s);
        strobe_phases(s);
        writes(s);
    }

    // Case 9: every bit of a burst, the last included, through the deser4 shift stages.
    void stage_collect(Slice& s) {
        double begin = cpu_seconds();
        std::printf("\ncase 9, D3: every bit of 8 bursts at rd_data\n");
        long events = s.logic.stage_events();
        bool served = false;
        auto words = controller_reads(s, 8, &served);
        report.expect(9, served && words.size() == 8, "eight controller reads give eight words");
        auto at = compare_reads(report, 9, s, words, 0, "D3");
        long stage_events = s.logic.stage_events() - events;
        std::printf("  wrong bits at bit 15, 14, 13: %d, %d, %d; %ld shift-stage and phase changes reached the logic\n", at[15],
                    at[14], at[13], stage_events);
        report.expect(9, stage_events > 0, "the model drives deser4's p0..p2 and phase to the logic");

        // Control: with p0..p2 held, the end of each burst must go wrong and nothing before it.
        s.logic.hold_stages(true);
        words = controller_reads(s, 4, &served);
        s.logic.hold_stages(false);
        int late = 0, early = 0;
        for (const auto& word : words)
            for (int i = 0; i < dq_count; ++i) {
                std::uint16_t sent = s.dram.burst(word.read, i);
                for (int j = 0; j < 16; ++j)
                    if (((word.data[i] >> j) & 1) != ((sent >> j) & 1u)) (j >= 11 ? late : early) += 1;
            }
        std::printf("  control with p0..p2 held: %d wrong bits in bits 11 to 15, %d below\n", late, early);
        report.expect(9, served && late > 0 && early == 0,
                      "with p0..p2 held the last bits go wrong and only they (" + std::to_string(late) + " and " +
                          std::to_string(early) + " wrong)");
        report.add_seconds(9, cpu_seconds() - begin);
    }

    // Case 8: reads asked for back to back, with no write between them
    void reads_in_a_row(Slice& s) {
        double begin = cpu_seconds();
        std::printf("\ncase 8, D2: three reads asked for in consecutive cycles\n");
        bool served = false;
        auto words = controller_reads(s, 3, &served);
        report.expect(8, served && words.size() == 3, "three reads give three words");
        if (words.size() == 3)
            report.expect(8, words[1].read == words[0].read + 1 && words[2].read == words[1].read + 1,
                          "the words come from consecutive read commands");
        compare_reads(report, 8, s, words, 0, "D2");
        report.add_seconds(8, cpu_seconds() - begin);
    }

    // Case 5: the DRAM's burst moved over one clk period in eight steps, so the strobe stops
    // after its postamble at every phase of clk.
    void strobe_phases(Slice& s) {
        double begin = cpu_seconds();
        std::printf("\ncase 5: the strobe stops after its 1.5 tCK postamble, bursts at 8 phases of clk\n");
        std::array<int, 16> total{};
        for (int k = 0; k < 8; ++k) {
            double phase = k * 1.25 * ns;
            s.dram.set_phase(phase);
            bool served = false;
            auto words = controller_reads(s, 1, &served);
            report.expect(5, served && words.size() == 1, "a read with the burst " + std::to_string(k * 1250) + " ps late");
            auto at = compare_reads(report, 5, s, words, 0, "burst " + std::to_string(k * 1250) + " ps late");
            for (int j = 0; j < 16; ++j) total[j] += at[j];
        }
        s.dram.set_phase(0);
        std::printf("  wrong bits at bit 15, 14 and 13 over the 8 reads: %d, %d, %d\n", total[15], total[14], total[13]);
        report.add_seconds(5, cpu_seconds() - begin);
    }

    // Cases 7 and 10: writes at 16 phases of the write word clock against clk, each followed by
    // a single read.
    void writes(Slice& s) {
        double begin = cpu_seconds();
        std::printf("\ncases 7 and 10, D1 and D4: a write of two words at 16 phases of tx_wclk against clk, each followed "
                    "by one read\n");
        Txser tx(&s.logic);
        for (int k = 0; k < 16; ++k) {
            int gate = k / 4;
            double phase = 37 * ps + (k % 4) * 312.5 * ps;
            std::string where = "write at ck phase " + std::to_string(static_cast<int>(std::lround(phase / ps))) +
                                " ps, gate delay " + std::to_string(gate);
            Word one{}, two{};
            for (int i = 0; i < dq_count; ++i) {
                one[i] = static_cast<std::uint16_t>((0x8e35 + 0x1111 * i + 0x0101 * k) | 1);
                two[i] = static_cast<std::uint16_t>(0x5ac3 ^ (0x0f0f * i + 0x0303 * k));
            }
            tx.line.clear();
            tx.start(phase, gate);
            s.logic.write({one, two});
            bool ended = s.logic.run_until([&] { return !s.logic.tx_rstb(); }, 80);
            s.logic.run(2);
            tx.stop();
            WriteOnLine w = find_write(tx.line, {one, two});
            std::printf("  %s: %s\n", where.c_str(), w.text().c_str());
            report.expect(10, ended, where + ": txser reset again within 80 cycles");
            report.expect(10, w.bit0 >= 0 && w.wrong_bits == 0, where + ": both words on the line, " + w.text());
            report.expect(10, w.bit0_edge == 4, where + ": bit 0 on strobe edge " + std::to_string(w.bit0_edge) + ", not 4");
            report.expect(10, w.lead_dq == 2 && w.lead_dqs == 10 && w.tail_dq == 6 && w.tail_dqs == 6 && w.strobe_ends_low,
                          where + ": enables and strobe end, " + w.text());
            report.expect(10, w.receiver_free == 0, where + ": DQS receiver held while our strobe is driven");

            bool served = false;
            auto words = controller_reads(s, 1, &served);
            report.expect(7, served && words.size() == 1, where + ": a single read after it");
            compare_reads(report, 7, s, words, 0, where + ", read after it");
        }
        double seconds = cpu_seconds() - begin;
        report.add_seconds(7, seconds / 2);
        report.add_seconds(10, seconds / 2);
    }

    // Case 2: the comparators of an open ZQ pin change from sample to sample.
    void open_zq_pin() {
        double begin = cpu_seconds();
        std::printf("\ncase 2, open ZQ pin: both comparators random on every clk (mt19937 seed %u), one read a code point\n",
                    open_pin_seed);
        Slice s(base);
        std::mt19937 noise(open_pin_seed);
        s.logic.set_comparators([&noise](int, int, int) {
            bool pd_q = noise() & 1, pu_q = noise() & 1;
            return std::make_pair(pd_q, pu_q);
        });
        Registers registers;
        registers.reads_per_point = 1;
        Sequence seq = run_sequence(s, registers);
        expect_sequence(report, 2, seq);
        std::printf("  zq_fail %d, zq_timeout %d, pd %d, pu %d\n", s.logic.zq_fail(), s.logic.zq_timeout(), s.logic.pd(),
                    s.logic.pu());
        report.expect(2, s.logic.zq_timeout(), "the ZQ step ends by its time-out");
        report.expect(2, s.logic.zq_fail(), "zq_fail raised");
        report.add_seconds(2, cpu_seconds() - begin);
    }

    // Case 3: every line held at 0 V, then two of them.
    void dead_channel() {
        for (unsigned dead : {0xffu, 0x24u}) {
            double begin = cpu_seconds();
            std::printf("\ncase 3, dead channel: DQ lines held at 0 V, mask %s, one read a code point\n", hex(dead).c_str());
            Slice s(base);
            s.dram.set_dead(dead);
            Registers registers;
            registers.reads_per_point = 1;
            Sequence seq = run_sequence(s, registers);
            expect_sequence(report, 3, seq);
            report.expect(3, !s.logic.zq_fail(), "ZQ unaffected");
            std::string label = "dead " + hex(dead);
            expect_no_flag(report, 3, s.logic, dead, label);
            print_training(s);
            for (int i = 0; i < dq_count; ++i)
                if ((dead >> i) & 1)
                    report.expect(3, s.logic.delay(i) == delay_default && s.logic.vref(i) == vref_default && s.logic.fd(i) == fd_default,
                                  label + ": dead DQ" + std::to_string(i) + " keeps its default codes");
            if (dead != 0xff) expect_eyes(report, 3, s, dead, label);
            report.add_seconds(3, cpu_seconds() - begin);
        }
    }

    // Case 4: the skews of DQ1 and DQ6 moved so that their eyes lie across both ends of the
    // delay line. The shift is chosen from the model's eye at the nominal codes, in sixteenths
    // of a UI: DQ1's eye cut as evenly as it goes, DQ6's as unevenly, in both cases with the
    // two end runs together wider than the run between them, so that joining the ends would
    // choose wrongly. A moved DQ may train to other Vref and fd codes than the nominal ones,
    // where its eye no longer wraps (with the ramp feedback delay DQ6 trained to Vref 9 and
    // fd 1, with 12 and 0 codes at the ends there), so the shifts that pass at the nominal
    // codes are tried in the order of preference: each is trained, and a DQ keeps the first
    // whose eye still lies across both ends at its trained codes. The checks below are made on
    // a last run with the shifts kept; where no shift kept its split, they miss.
    void split_eye() {
        double begin = cpu_seconds();
        const double ui = base.ui();
        std::printf("\ncase 4, eye split by the ends of the delay line: the line spans %.2f UI from code 0 to 127, one read a "
                    "code point\n", (p.strobe_rise[127] - p.strobe_rise[0]) / ui);
        constexpr int even = 1, uneven = 6, steps = 16, tries = 4;
        const std::array<int, 2> moved{even, uneven};
        struct Candidate {
            double delta;
            int score;
        };
        std::array<std::vector<Candidate>, 2> candidates;
        for (int k = 0; k < steps; ++k) {
            double delta = ui * (k < steps / 2 ? k : k - steps) / steps;
            ReadPath trial = base;
            for (int dq : moved) trial.set_skew(dq + 1, base.skew(dq + 1) + delta);
            CodeScan scan = scan_delay_codes(trial, 0, nominal_codes, scan_reads);
            EndRuns a = end_runs(pass_runs(scan.pass[even])), b = end_runs(pass_runs(scan.pass[uneven]));
            if (split_across_ends(a))
                candidates[0].push_back({delta, std::min(a.low, a.high)});
            if (split_across_ends(b) && std::min(b.low, b.high) >= 8)
                candidates[1].push_back({delta, std::abs(b.low - b.high)});
        }
        for (auto& list : candidates)
            std::stable_sort(list.begin(), list.end(), [](const Candidate& x, const Candidate& y) { return x.score > y.score; });

        std::array<double, dq_count> shift{};
        std::array<bool, 2> kept{};
        for (int t = 0; t < tries; ++t) {
            ReadPath trial = base;
            bool trying = false;
            for (int m = 0; m < 2; ++m) {
                int dq = moved[m];
                if (!kept[m] && t < static_cast<int>(candidates[m].size())) {
                    shift[dq] = candidates[m][t].delta;
                    trying = true;
                }
                trial.set_skew(dq + 1, base.skew(dq + 1) + shift[dq]);
            }
            if (!trying) break;
            Slice s(trial);
            Registers registers;
            registers.reads_per_point = 1;
            run_sequence(s, registers);
            CodeScan scan = scan_delay_codes(s.base, 0, trained(s.logic), scan_reads);
            for (int m = 0; m < 2; ++m) {
                int dq = moved[m];
                if (kept[m] || t >= static_cast<int>(candidates[m].size())) continue;
                EndRuns ends = end_runs(pass_runs(scan.pass[dq]));
                kept[m] = split_across_ends(ends);
                std::printf("  DQ%d, shift %+.1f ps: at its trained codes runs of %d and %d codes at the ends, %d between: %s\n",
                            dq, shift[dq] / ps, ends.low, ends.high, ends.between, kept[m] ? "kept" : "not split, next shift");
            }
        }
        for (int m = 0; m < 2; ++m)
            if (!kept[m]) shift[moved[m]] = candidates[m].empty() ? 0.0 : candidates[m].front().delta;

        ReadPath split = base;
        for (int dq : moved) {
            split.set_skew(dq + 1, base.skew(dq + 1) + shift[dq]);
            std::printf("  DQ%d: skew %+.1f ps, %+.1f ps from the model's\n", dq, split.skew(dq + 1) / ps, shift[dq] / ps);
        }

        Slice s(split);
        Registers registers;
        registers.reads_per_point = 1;
        Sequence seq = run_sequence(s, registers);
        expect_sequence(report, 4, seq);
        expect_no_flag(report, 4, s.logic, 0, "split eyes");
        print_training(s);
        CodeScan scan = expect_eyes(report, 4, s, 0, "split eyes");
        for (int dq : {even, uneven}) {
            auto runs = pass_runs(scan.pass[dq]);
            EndRuns ends = end_runs(runs);
            std::string name = "DQ" + std::to_string(dq);
            std::printf("  %s at the trained Vref and fd: runs of %d and %d codes at the ends, %d between\n", name.c_str(),
                        ends.low, ends.high, ends.between);
            report.expect(4, split_across_ends(ends),
                          name + ": the eye lies across both ends, and joined they would be wider than the run between (" +
                              std::to_string(ends.low) + " + " + std::to_string(ends.high) + " against " +
                              std::to_string(ends.between) + " codes)");
            Placement at = place(runs, s.logic.delay(dq));
            report.expect(4, at.inside() && at.run.width() == widest(runs).width(),
                          name + ": trained on the widest run with the ends apart (code " + std::to_string(s.logic.delay(dq)) +
                              ")");
        }
        report.add_seconds(4, cpu_seconds() - begin);
    }

    // Case 6: an input offset of every DQ receiver, as a Vref table moved up, so that the
    // Vref run reaches code 0 further.
    void clipped_vref() {
        double begin = cpu_seconds();
        constexpr double offset = 0.020;
        std::printf("\ncase 6, clipped Vref run: every DQ receiver %+.0f mV off at its input, one read a code point\n", offset * 1e3);
        Parameters moved = p;
        for (double& volts : moved.vref_volts) volts += offset;
        ReadPath offset_path(moved, bit_rate);
        Slice s(offset_path);
        Registers registers;
        registers.reads_per_point = 1;
        Sequence seq = run_sequence(s, registers);
        expect_sequence(report, 6, seq);
        expect_no_flag(report, 6, s.logic, 0, "offset");
        print_training(s);

        TrainingView view;
        view.window = registers.train_window;
        view.flags = s.logic.train_timeout();
        for (int i = 0; i < dq_count; ++i) {
            int run = s.logic.read_register(reg::vref_run + i);
            view.vref_run[i] = {run & 0x3f, (run >> 8) & 0x3f};
        }
        std::array<ClipReplay, dq_count> replay{};
        bool replayed = true;
        try {
            replay = replay_clipped_rule(s.logic.trace(), view);
        } catch (const std::exception& error) {
            replayed = false;
            std::printf("  the trace could not be replayed: %s\n", error.what());
        }
        report.expect(6, replayed, "the clipped-run step replays from the training trace");
        for (int i = 0; i < dq_count; ++i) {
            const ClipReplay& r = replay[i];
            std::string widths;
            for (std::size_t k = 0; k < r.widths.size(); ++k) widths += (k ? " " : "") + std::to_string(r.widths[k]);
            std::printf("  DQ%d: Vref run %d..%d, delay run widths by Vref code: %s; chosen %d, trained %d\n", i, r.vref_run.first,
                        r.vref_run.last, widths.c_str(), r.chosen, s.logic.vref(i));
            report.expect(6, r.clipped, "DQ" + std::to_string(i) + ": the Vref run reaches code 0 or 63");
            report.expect(6, r.clipped && r.chosen == s.logic.vref(i),
                          "DQ" + std::to_string(i) + ": trained Vref " + std::to_string(s.logic.vref(i)) +
                              " is the code with the widest delay run, " + std::to_string(r.chosen));
        }
        expect_eyes(report, 6, s, 0, "offset");
        report.add_seconds(6, cpu_seconds() - begin);
    }
};

struct Settings {
    std::string corner = "tt", root = ".", work;
    bool judge_only = false;
};

Settings parse(int argc, char** argv) {
    Settings s;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--corner") s.corner = value();
        else if (arg == "--root") s.root = value();
        else if (arg == "--work") s.work = value();
        else if (arg == "--judge-only") s.judge_only = true;
        else throw std::runtime_error("unknown argument " + arg);
    }
    return s;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Settings settings = parse(argc, argv);
        if (const char* corner = std::getenv("SIGNOFF_CORNER")) settings.corner = corner;
        const char* dir = std::getenv("SIGNOFF_DIR");
        const char* header = std::getenv("SIGNOFF_HEADER");
        const char* netlist = std::getenv("SIGNOFF_NETLIST");
        if (!header || !netlist) throw std::runtime_error("the bench takes its models and cells from signoff");
        std::string work = !settings.work.empty() ? settings.work : dir ? std::string(dir) : "build/logicbench/" + settings.corner;
        fs::create_directories(work + "/spiceinit");
        // the characterisation decks run with the model's own ngspice init (no ngbehavior=hsa)
        write_text(work + "/spiceinit/.spiceinit", "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n");
        setenv("SPICE_USERINIT_DIR", fs::absolute(work + "/spiceinit").c_str(), 1);

        Setup setup;
        setup.corner = settings.corner;
        setup.root = settings.root;
        setup.work = fs::absolute(work).string();
        setup.header = header;
        setup.netlist = netlist;
        setup.judge_only = settings.judge_only;
        share_transistors(setup);
        // the DRAM side's legs from its own runs at this corner, as in the model bench
        DramLegs legs = characterise_dram_legs(setup);
        setup.dram_pd_legs = legs.down;
        setup.dram_pu_legs = legs.up;
        std::printf("DRAM side at %s: %d pull-down legs, %d pull-up legs\n", settings.corner.c_str(), legs.down, legs.up);

        // the channel is characterised under the termination that the logic's ZQ finds
        auto zq = [](const Parameters& tables) {
            TrainingResult z = calibrate_zq(tables);
            std::printf("ZQ in the logic at %s: pd %d, pu %d, %ld cycles%s\n", tables.corner.c_str(), z.pd, z.pu, z.cycles,
                        z.zq_fail ? ", flagged" : "");
            if (z.zq_fail) throw std::runtime_error("ZQ in the logic ended with its fail flag on the characterised replicas");
            return std::make_pair(z.pd, z.pu);
        };
        Parameters p = characterise(setup, zq);
        p.seconds += legs.seconds;
        print_parameters(p);
        std::fflush(stdout);

        Bench bench(p);
        bench.run();
        std::printf("characterisation_cpu_s = %.1f\n", p.seconds);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "logic bench: " << error.what() << "\n";
        return 1;
    }
}
