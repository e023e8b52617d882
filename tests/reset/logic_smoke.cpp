// Smoke test of the whole logic in Verilator against a behavioural slice and DRAM
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vorgalow_top.h"
#include "lane/prbs.hpp"
#include "verilated.h"

namespace {

using Time = std::int64_t;  // ps

constexpr int num_dq = 8;
constexpr Time ui = 625, tck = 2 * ui, clk_period = 10000;
constexpr Time read_latency = 40000;    // DRAM, rd_cmd to the first preamble slot
constexpr Time deser_clock_to_q = 120;  // deser4 outputs after a strobe edge
constexpr unsigned seeds[num_dq] = {0x7f, 0x25, 0x4b, 0x13, 0x5a, 0x39, 0x66, 0x0f};

// behavioural read channel
constexpr Time delay_step = 10;         // dqs_dly, ps a code
constexpr double eye_width = 400;       // ps, at the eye's Vref and best fd
constexpr double fd_cost = 6;           // ps of eye lost per fd code away from the best

struct Channel {
    Time dram_skew;     // DQ after DQS at the DRAM
    Time strobe_delay;  // DQS pad to sampler clock at dqs_dly code 0
    int vref_centre;
    double vref_half_height;  // codes
    int fd_best;
    bool dead;
};

// Register addresses
constexpr int reg_status = 0x01, reg_reads_per_point = 0x0a, reg_train_window = 0x0b, reg_latency = 0x38,
              reg_vref_run = 0x60, reg_delay_run = 0x58;

Time floor_div(Time a, Time b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }

// deser4 as the cell counts: Johnson counter, three shift stages, word register loaded
// before every fourth edge with the newest bit straight from the input
struct Deser4 {
    int a = 0, b = 0, s0 = 0, s1 = 0, s2 = 0, held = 0;
    int q[4] = {0, 0, 0, 0};

    void edge(int decision, bool released) {
        int taken = held;
        if (released && !a && b) {
            q[0] = s2;
            q[1] = s1;
            q[2] = s0;
            q[3] = taken;
        }
        s2 = s1;
        s1 = s0;
        s0 = taken;
        if (released) {
            int next_a = !b;
            b = a;
            a = next_a;
        }
        held = decision;
    }
    void reset() { a = b = 0; }
};

class Bench {
public:
    Bench(std::vector<Channel> channels, bool open_zq_pin, std::uint32_t seed)
        : channels_(std::move(channels)), open_zq_pin_(open_zq_pin), random_(seed) {
        context_ = std::make_unique<VerilatedContext>();
        top_ = std::make_unique<Vorgalow_top>(context_.get());
        for (int i = 0; i < num_dq; ++i) stream_[i] = orgalow::prbs7(seeds[i], 127);
        top_->rst_n = 0;
        top_->eval();
        at(clk_period / 2, [this] { clock_fall(); });
        at(clk_period, [this] { clock_rise(); });
        at(phase_, [this] { ck_rise(); });
    }

    int failures = 0, checks = 0;

    void expect(bool ok, const std::string& what) {
        ++checks;
        if (!ok) {
            ++failures;
            std::printf("FAIL %s\n", what.c_str());
        }
    }

    // controller side, applied at the next clk falling edge
    void release_reset() {
        cycles(8);
        pending_.push_back([this] { top_->rst_n = 1; });
        cycles(4);
    }
    void bus_write(int address, int data) {
        pending_.push_back([this, address, data] {
            top_->bus_valid = 1;
            top_->bus_write = 1;
            top_->bus_addr = address;
            top_->bus_wdata = data;
        });
        pending_.push_back([this] { top_->bus_valid = 0; top_->bus_write = 0; });
        cycles(3);
    }
    int bus_read(int address) {
        pending_.push_back([this, address] {
            top_->bus_valid = 1;
            top_->bus_write = 0;
            top_->bus_addr = address;
        });
        pending_.push_back([this] { top_->bus_valid = 0; });
        cycles(3);
        return top_->bus_rdata;
    }
    void pulse(std::function<void(int)> set) {
        pending_.push_back([set] { set(1); });
        pending_.push_back([set] { set(0); });
    }
    void start() { pulse([this](int v) { top_->start = v; }); }
    void read() { pulse([this](int v) { top_->rd_req = v; }); }

    void write(const std::vector<std::array<std::uint16_t, num_dq>>& words) {
        for (const auto& word : words)
            pending_.push_back([this, word] {
                top_->wr_valid = 1;
                for (int i = 0; i < num_dq; ++i) set_word(i, word[i]);
            });
        pending_.push_back([this] { top_->wr_valid = 0; });
        written_.insert(written_.end(), words.begin(), words.end());
    }

    void cycles(int count) { run_until(now_ + count * clk_period); }
    bool wait_for(const std::function<bool()>& condition, int limit) {
        for (int i = 0; i < limit; ++i) {
            if (condition()) return true;
            cycles(1);
        }
        return condition();
    }

    Vorgalow_top& top() { return *top_; }
    long cycle() const { return cycle_; }
    int reads() const { return bursts_; }
    void set_ck(Time phase, int gate_delay) {
        phase_ = phase;
        gate_delay_ = gate_delay;
    }

    // controller reads seen at rd_valid
    struct ReadWord {
        int burst;
        std::array<std::uint16_t, num_dq> data;
    };
    std::vector<ReadWord> read_words;

    // write line samples, one a UI
    struct LineBit {
        Time time;
        int dq[num_dq];
        int dqs, oe_dq, oe_dqs;
    };
    std::vector<LineBit> line;
    std::vector<std::array<std::uint16_t, num_dq>> written_;
    int rule5_violations = 0;

    std::vector<bool> burst_bits(int dq, int burst) const {
        std::vector<bool> bits(16);
        for (int j = 0; j < 16; ++j) bits[j] = stream_[dq][(16 * burst + j) % 127];
        return bits;
    }

    int code(int dq, const char* kind) const {
        if (std::string(kind) == "delay") return static_cast<int>((top_->dqs_delay >> (7 * dq)) & 0x7f);
        if (std::string(kind) == "vref") return static_cast<int>((top_->vref >> (6 * dq)) & 0x3f);
        return static_cast<int>((top_->fd >> (5 * dq)) & 0x1f);
    }

    const Channel& channel(int dq) const { return channels_[dq]; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vorgalow_top> top_;
    std::vector<Channel> channels_;
    bool open_zq_pin_;
    std::mt19937 random_;
    std::vector<bool> stream_[num_dq];

    Time now_ = 0;
    long cycle_ = 0;
    bool dirty_ = false;
    std::multimap<Time, std::function<void()>> events_;
    std::vector<std::function<void()>> pending_;
    int bursts_ = 0;
    int controller_burst_ = -1;

    Deser4 deser_[num_dq][2];

    // txser
    Time phase_ = 300;
    int gate_delay_ = 0;
    bool tx_running_ = false;
    int enabled_edges_ = 0;
    long tx_edge_ = 0;
    std::map<long, std::array<std::uint8_t, num_dq + 1>> tx_words_;

    void at(Time time, std::function<void()> action) { events_.emplace(time, std::move(action)); }

    void run_until(Time end) {
        while (!events_.empty() && events_.begin()->first <= end) {
            Time time = events_.begin()->first;
            now_ = time;
            while (!events_.empty() && events_.begin()->first == time) {
                auto action = std::move(events_.begin()->second);
                events_.erase(events_.begin());
                action();
            }
            if (dirty_) {
                top_->eval();
                dirty_ = false;
                after_eval();
            }
        }
        now_ = end;
    }

    // deser4's counter clears as soon as its rstb falls
    void after_eval() {
        if (top_->rx_rstb) return;
        bool changed = false;
        for (int i = 0; i < num_dq; ++i)
            for (int side = 0; side < 2; ++side)
                if (deser_[i][side].a || deser_[i][side].b) {
                    deser_[i][side].reset();
                    changed = true;
                }
        if (changed) {
            publish_all();
            top_->eval();
        }
    }

    void set_word(int dq, std::uint16_t value) {
        int word = dq / 2, shift = 16 * (dq % 2);
        top_->wr_data[word] = (top_->wr_data[word] & ~(0xffffu << shift)) | (std::uint32_t(value) << shift);
    }
    std::uint16_t rd_word(int dq) const { return (top_->rd_data[dq / 2] >> (16 * (dq % 2))) & 0xffff; }

    void clock_rise() {
        // outputs as they stand before the edge
        if (top_->rd_cmd) {
            int burst = bursts_++;
            Time start = now_ + read_latency;
            at(start, [this, burst, start] { schedule_burst(burst, start); });
        }
        if (top_->rd_valid) {
            ReadWord word{controller_burst_, {}};
            for (int i = 0; i < num_dq; ++i) word.data[i] = rd_word(i);
            read_words.push_back(word);
        }
        top_->clk = 1;
        dirty_ = true;
        ++cycle_;
        at(now_ + clk_period, [this] { clock_rise(); });
    }

    void clock_fall() {
        top_->clk = 0;
        dirty_ = true;
        if (!pending_.empty()) {
            pending_.front()();
            pending_.erase(pending_.begin());
        }
        // ZQ comparators, clocked by the system clock
        if (open_zq_pin_) {
            top_->zq_pd_q = random_() & 1;
            top_->zq_pu_q = random_() & 1;
        } else {
            top_->zq_pd_q = top_->pd < 27;
            top_->zq_pu_q = top_->pu >= 31;
        }
        at(now_ + clk_period, [this] { clock_fall(); });
    }

    // a read burst: strobe edges at every slot boundary from the first preamble slot
    void schedule_burst(int burst, Time start) {
        if (!top_->rx_dqs_rstb || top_->tx_ck_en) ++rule5_violations;
        controller_burst_ = burst;
        for (int i = 0; i < num_dq; ++i) {
            Time lag = channels_[i].strobe_delay + code(i, "delay") * delay_step;
            int vref = code(i, "vref"), fd = code(i, "fd");
            for (int edge = 0; edge < 22; ++edge) {
                int side = edge % 2;
                Time when = start + edge * ui + lag;
                at(when, [this, i, side, when, start, burst, vref, fd] {
                    if (!top_->rx_dqs_rstb) return;
                    deser_[i][side].edge(decide(i, when, start, burst, vref, fd), top_->rx_rstb);
                    at(when + deser_clock_to_q, [this, i] { publish(i); });
                });
            }
        }
    }

    int decide(int dq, Time when, Time start, int burst, int vref, int fd) {
        const Channel& lane = channels_[dq];
        if (lane.dead) return 0;
        double away = vref - lane.vref_centre;
        double height = lane.vref_half_height;
        if (std::fabs(away) >= height) return away > 0 ? 0 : 1;
        double width = eye_width * (1 - (away / height) * (away / height)) -
                       fd_cost * std::abs(fd - lane.fd_best);
        Time from = when - start - lane.dram_skew;
        Time slot = floor_div(from, ui) - 4;
        Time position = from - (slot + 4) * ui;
        double margin = static_cast<double>(std::min(position, ui - position));
        int bit = slot >= 0 && slot < 16 ? stream_[dq][(16 * burst + slot) % 127] : 0;
        if (width > 0 && margin >= (ui - width) / 2) return bit;
        return random_() & 1;
    }

    void publish(int dq) {
        std::uint32_t mask = 0xfu << (4 * dq);
        std::uint32_t rise = 0, fall = 0;
        for (int b = 0; b < 4; ++b) {
            rise |= std::uint32_t(deser_[dq][0].q[b]) << (4 * dq + b);
            fall |= std::uint32_t(deser_[dq][1].q[b]) << (4 * dq + b);
        }
        top_->rx_rq = (top_->rx_rq & ~mask) | rise;
        top_->rx_fq = (top_->rx_fq & ~mask) | fall;
        top_->rx_rwclk = (top_->rx_rwclk & ~(1u << dq)) | (std::uint32_t(deser_[dq][0].b) << dq);
        top_->rx_fwclk = (top_->rx_fwclk & ~(1u << dq)) | (std::uint32_t(deser_[dq][1].b) << dq);
        dirty_ = true;
    }
    void publish_all() {
        for (int i = 0; i < num_dq; ++i) publish(i);
    }

    // txser with its clock gate: R0 is the first ck edge through the gate after the release
    void ck_rise() {
        Time next = now_ + tck;
        if (!top_->tx_rstb) {
            tx_running_ = false;
            enabled_edges_ = 0;
            tx_words_.clear();
            if (top_->tx_wclk) {
                top_->tx_wclk = 0;
                dirty_ = true;
            }
            // the ck phase may be changed while txser is held
            next = now_ + tck + ((phase_ - (now_ + tck)) % tck + tck) % tck;
            at(next, [this] { ck_rise(); });
            return;
        }
        enabled_edges_ = top_->tx_ck_en ? enabled_edges_ + 1 : 0;
        if (enabled_edges_ > gate_delay_) {
            tx_edge_ = tx_running_ ? tx_edge_ + 1 : 0;
            tx_running_ = true;
            long n = tx_edge_;
            if (n >= 4 && n % 4 == 0)
                at(now_ + ui, [this, n] {
                    std::array<std::uint8_t, num_dq + 1> word{};
                    for (int i = 0; i < num_dq; ++i) word[i] = (top_->tx_dq >> (8 * i)) & 0xff;
                    word[num_dq] = top_->tx_dqs;
                    tx_words_[(n - 4) / 4] = word;
                    top_->tx_wclk = 1;
                    dirty_ = true;
                });
            if (n >= 6 && n % 4 == 2)
                at(now_ + ui, [this] {
                    top_->tx_wclk = 0;
                    dirty_ = true;
                });
            emit(2 * n, now_);
            at(now_ + ui, [this, n] { emit(2 * n + 1, now_); });
        }
        at(next, [this] { ck_rise(); });
    }

    // bit j of word k leaves on half-edge 15 + 8k + j
    void emit(long half_edge, Time time) {
        if (half_edge < 15) return;
        long word = (half_edge - 15) / 8;
        int bit = static_cast<int>((half_edge - 15) % 8);
        auto found = tx_words_.find(word);
        if (found == tx_words_.end()) return;
        LineBit sample{time, {}, (found->second[num_dq] >> bit) & 1, 0, 0};
        for (int i = 0; i < num_dq; ++i) sample.dq[i] = (found->second[i] >> bit) & 1;
        // the enables are read in the middle of the UI, as the driver sees them
        at(time + ui / 2, [this, sample]() mutable {
            sample.oe_dq = top_->tx_oe_dq;
            sample.oe_dqs = top_->tx_oe_dqs;
            if (sample.oe_dqs && top_->rx_dqs_rstb) ++rule5_violations;
            line.push_back(sample);
        });
    }
};

std::vector<Channel> nominal_channels() {
    // Every eye is open at Vref code 19. Those of DQ3 and DQ6 have Vref pass runs that reach
    // code 0 and code 63.
    return {{0, 850, 13, 12, 10, false},   {40, 875, 15, 12, 12, false}, {-60, 900, 11, 12, 14, false},
            {90, 925, 8, 14, 16, false},   {-30, 950, 13, 12, 18, false}, {70, 975, 17, 12, 20, false},
            {-80, 1000, 40, 26, 22, false}, {20, 1025, 13, 12, 24, false}};
}

int offset_from_centre(const Bench& bench, int dq) {
    const Channel& lane = bench.channel(dq);
    Time lag = lane.strobe_delay + bench.code(dq, "delay") * delay_step;
    Time offset = ((lag - lane.dram_skew - ui / 2) % ui + ui) % ui;
    return static_cast<int>(offset > ui / 2 ? offset - ui : offset);
}

void print_codes(Bench& bench) {
    for (int i = 0; i < num_dq; ++i) {
        int run = bench.bus_read(reg_delay_run + i);
        int vref_run = bench.bus_read(reg_vref_run + i);
        std::printf("DQ%d: delay %3d (%+4d ps from the eye centre, run %d), vref %2d (run %d..%d, eye at %d), fd %2d "
                    "(best %d), latency %d\n",
                    i, bench.code(i, "delay"), offset_from_centre(bench, i), run, bench.code(i, "vref"),
                    vref_run & 0x3f, (vref_run >> 8) & 0x3f, bench.channel(i).vref_centre, bench.code(i, "fd"),
                    bench.channel(i).fd_best, bench.bus_read(reg_latency + i));
    }
}

bool default_registers = false;

void train(Bench& bench) {
    bench.release_reset();
    if (!default_registers) {
        bench.bus_write(reg_reads_per_point, 1);
        bench.bus_write(reg_train_window, 40);
    }
    bench.start();
    bench.cycles(4);
    long begin = bench.cycle();
    bench.read();
    bool finished = bench.wait_for([&] { return bench.top().done; }, 4000000);
    bench.expect(finished, "the start-up sequence ends");
    bench.cycles(30);
    bench.expect(bench.read_words.size() == 1, "a controller read asked for during the sequence is served after it");
    std::printf("sequence: %ld cycles, %d reads\n", bench.cycle() - begin, bench.reads());
}

// compares the aligned read words with the DRAM's bursts; returns the bits compared for each read
int check_reads(Bench& bench, std::size_t from, const std::string& label) {
    int bits = 16;
    for (std::size_t r = from; r < bench.read_words.size(); ++r) {
        const auto& word = bench.read_words[r];
        for (int i = 0; i < num_dq; ++i) {
            int latency = bench.bus_read(reg_latency + i) & 0xf;
            auto expected = bench.burst_bits(i, word.burst);
            int errors = 0;
            for (int j = 0; j < 16 - latency; ++j) errors += ((word.data[i] >> j) & 1) != expected[j];
            bits = std::min(bits, 16 - latency);
            bench.expect(errors == 0, label + ": DQ" + std::to_string(i) + " read " + std::to_string(r) + " has " +
                                          std::to_string(errors) + " wrong bits");
        }
    }
    return bits;
}

// a 16-bit word of every DQ, driven, somewhere on the line
bool on_line(const Bench& bench, const std::array<std::uint16_t, num_dq>& word) {
    const auto& line = bench.line;
    for (std::size_t k = 0; k + 16 <= line.size(); ++k) {
        bool match = true;
        for (int j = 0; j < 16 && match; ++j) {
            match = line[k + j].oe_dq;
            for (int i = 0; i < num_dq && match; ++i) match = line[k + j].dq[i] == ((word[i] >> j) & 1);
        }
        if (match) return true;
    }
    return false;
}

void nominal() {
    std::printf("-- nominal: ZQ, training, reads and writes\n");
    Bench bench(nominal_channels(), false, 11);
    train(bench);

    // ZQ against the behavioural comparators: pull-down too weak below 27, pull-up too strong from 31
    bench.expect(!bench.top().zq_fail && !bench.top().zq_timeout, "ZQ ends without a flag");
    bench.expect(bench.top().pd == 26 && bench.top().pu == 30,
                 "ZQ codes pd " + std::to_string(bench.top().pd) + " pu " + std::to_string(bench.top().pu) +
                     ", expected 26 and 30");
    bench.expect(bench.top().train_timeout == 0, "no DQ flagged by training");

    print_codes(bench);
    for (int i = 0; i < num_dq; ++i) {
        int offset = offset_from_centre(bench, i);
        int vref = bench.code(i, "vref"), fd = bench.code(i, "fd");
        bench.expect(std::abs(offset) <= 2 * delay_step, "DQ" + std::to_string(i) + " delay centred");
        bench.expect(std::abs(vref - bench.channel(i).vref_centre) <= 2, "DQ" + std::to_string(i) + " Vref");
        bench.expect(std::abs(fd - bench.channel(i).fd_best) <= 2, "DQ" + std::to_string(i) + " fd");
    }

    // two reads with no write between them
    std::size_t first = bench.read_words.size();
    bench.read();
    bench.cycles(30);
    bench.read();
    bench.cycles(30);
    bench.expect(bench.read_words.size() == first + 2, "two controller reads give two words");
    int bits = check_reads(bench, first, "consecutive reads");
    std::printf("bits of each 16-bit burst reaching rd_data: %d\n", bits);

    // writes at several phases of ck (and so of tx_wclk) against clk, each followed by a read
    int bit0_edges_seen = -1;
    bool same_edge = true;
    for (int gate = 0; gate < 4; ++gate)
        for (Time phase : {Time(0), Time(310), Time(620), Time(940)}) {
            bench.set_ck(phase, gate);
            bench.line.clear();
            bench.written_.clear();
            std::array<std::uint16_t, num_dq> one{}, two{};
            for (int i = 0; i < num_dq; ++i) {
                one[i] = static_cast<std::uint16_t>(0x8e35 + 0x1111 * i + gate * 0x0101 + phase) | 1;
                two[i] = static_cast<std::uint16_t>(0x5ac3 ^ (0x0f0f * i + phase));
            }
            bench.write({one, two});
            bench.cycles(40);

            // bit 0 is the first 1 on DQ0 after its output enable
            int start = -1;
            for (std::size_t k = 0; k < bench.line.size(); ++k)
                if (bench.line[k].oe_dq && bench.line[k].dq[0]) {
                    start = static_cast<int>(k);
                    break;
                }
            std::string where = "write at gate " + std::to_string(gate) + ", phase " + std::to_string(phase) + " ps";
            bench.expect(start >= 0 && start + 32 <= static_cast<int>(bench.line.size()), where + ": burst on the line");
            if (start < 0 || start + 32 > static_cast<int>(bench.line.size())) continue;
            int errors = 0, disabled = 0;
            for (int j = 0; j < 32; ++j) {
                const auto& sample = bench.line[start + j];
                disabled += !sample.oe_dq || !sample.oe_dqs;
                for (int i = 0; i < num_dq; ++i) {
                    std::uint16_t word = j < 16 ? one[i] : two[i];
                    errors += sample.dq[i] != ((word >> (j % 16)) & 1);
                }
                errors += sample.dqs != (j % 2 == 0);
            }
            bench.expect(errors == 0 && disabled == 0, where + ": " + std::to_string(errors) + " wrong bits, " +
                                                           std::to_string(disabled) + " disabled");

            // strobe edge of bit 0, counted from 0 at the first edge after its enable
            int edges = 0, last = 0;
            bool enabled = false;
            for (int k = 0; k <= start; ++k) {
                const auto& sample = bench.line[k];
                if (!sample.oe_dqs) continue;
                if (enabled && sample.dqs != last) ++edges;
                last = sample.dqs;
                enabled = true;
            }
            int bit0_edge = edges - 1;

            // enables in UI around the burst
            int first_dq = -1, first_dqs = -1, last_dq = -1, last_dqs = -1;
            for (int k = 0; k < static_cast<int>(bench.line.size()); ++k) {
                if (bench.line[k].oe_dq && first_dq < 0) first_dq = k;
                if (bench.line[k].oe_dqs && first_dqs < 0) first_dqs = k;
                if (bench.line[k].oe_dq) last_dq = k;
                if (bench.line[k].oe_dqs) last_dqs = k;
            }
            int lead_dq = start - first_dq, lead_dqs = start - first_dqs;
            int tail_dq = last_dq - (start + 31), tail_dqs = last_dqs - (start + 31);
            bench.expect(lead_dq == 2 && lead_dqs == 10 && tail_dq == 6 && tail_dqs == 6,
                         where + ": enables lead bit 0 by " + std::to_string(lead_dq) + " and " +
                             std::to_string(lead_dqs) + " UI, stay " + std::to_string(tail_dq) + " and " +
                             std::to_string(tail_dqs) + " UI after the last bit");
            if (bit0_edges_seen < 0) bit0_edges_seen = bit0_edge;
            same_edge = same_edge && bit0_edge == bit0_edges_seen;
            bench.expect(bench.line.back().dqs == 0, where + ": the strobe ends low");

            std::size_t before = bench.read_words.size();
            bench.read();
            bench.cycles(30);
            bench.expect(bench.read_words.size() == before + 1, where + ": read after the write");
            check_reads(bench, before, where + ", read after it");
        }
    bench.expect(same_edge, "bit 0 of every write on one strobe edge");

    // a second write after gaps that reach into the closing of the write clock gate
    for (int gap = 4; gap <= 20; ++gap) {
        bench.line.clear();
        std::array<std::uint16_t, num_dq> one{}, two{};
        for (int i = 0; i < num_dq; ++i) {
            one[i] = static_cast<std::uint16_t>(0x3c5a + 0x0707 * i + gap);
            two[i] = static_cast<std::uint16_t>(0xc3a5 ^ (0x1313 * i + gap));
        }
        bench.write({one});
        bench.cycles(gap);
        bench.write({two});
        bench.cycles(50);
        for (const auto& word : {one, two})
            bench.expect(on_line(bench, word), "write after a gap of " + std::to_string(gap) + " cycles reaches the line");
    }
    std::printf("write bit 0 on strobe edge %d at all 16 phases: %s\n", bit0_edges_seen, same_edge ? "yes" : "no");
    bench.expect(bench.rule5_violations == 0, "DQS receiver held during writes, write clock gated during reads");
    bench.expect((bench.bus_read(reg_status) & 0x60) == 0, "no write time-out or overflow");
    std::printf("nominal: %d checks, %d failures\n", bench.checks, bench.failures);
    if (bench.failures) std::exit(1);
}

void faults() {
    std::printf("-- open ZQ pin and a dead DQ7\n");
    auto channels = nominal_channels();
    channels[7].dead = true;
    Bench bench(channels, true, 23);
    train(bench);
    print_codes(bench);
    bench.expect(bench.top().zq_fail && bench.top().zq_timeout, "open ZQ pin ends in the ZQ time-out");
    bench.expect(bench.top().train_timeout == 0x80,
                 "dead DQ7 alone flagged, train_timeout " + std::to_string(bench.top().train_timeout));
    bench.expect(bench.code(7, "delay") == 64 && bench.code(7, "vref") == 19 && bench.code(7, "fd") == 16,
                 "DQ7 keeps its default codes");
    for (int i = 0; i < 7; ++i)
        bench.expect(std::abs(offset_from_centre(bench, i)) <= 2 * delay_step, "DQ" + std::to_string(i) + " still trained");
    std::printf("faults: %d checks, %d failures\n", bench.checks, bench.failures);
    if (bench.failures) std::exit(1);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    std::string only = argc > 1 ? argv[1] : "";
    default_registers = argc > 2 && std::string(argv[2]) == "defaults";
    if (only.empty() || only == "nominal") nominal();
    if (only.empty() || only == "faults") faults();
    return 0;
}
