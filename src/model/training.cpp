#include "model/training.hpp"

#include <cstdint>
#include <ctime>
#include <deque>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>

#include "Vorgalow_model_top.h"
#include "verilated.h"

namespace orgalow::model {

namespace {

constexpr double half_period = 5e-9;  // clk at 100 MHz
constexpr long cycle_limit = 1500000;  // beyond the logic's own ZQ and training time-outs

// register addresses
constexpr int reg_reads_per_point = 0x0a, reg_train_window = 0x0b, reg_afe = 0x19, reg_latency = 0x38,
              reg_delay_run = 0x58, reg_vref_run = 0x60;
constexpr int sequence_training = 3;
constexpr int train_update = 3;

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

class Harness {
public:
    Harness(const Parameters& parameters, ReadPath* path) : p_(parameters), path_(path) {
        context_ = std::make_unique<VerilatedContext>();
        top_ = std::make_unique<Vorgalow_model_top>(context_.get());
        top_->rst_n = 0;
        top_->eval();
    }

    bool trace = false;
    std::vector<TracePoint> points;
    long reads = 0;

    long cycles() const { return half_ / 2; }
    Vorgalow_model_top& top() { return *top_; }

    void run(int count) {
        for (long end = half_ + 2L * count; half_ < end;) half();
    }
    void run_until(const std::function<bool()>& condition, const char* what) {
        while (!condition()) {
            if (cycles() > cycle_limit) throw std::runtime_error(std::string("logic: ") + what + " within the cycle limit");
            half();
        }
    }

    void release_reset() {
        run(8);
        queue_.push_back([this] { top_->rst_n = 1; });
        run(4);
    }
    void bus_write(int address, int data) {
        queue_.push_back([this, address, data] {
            top_->bus_valid = 1;
            top_->bus_write = 1;
            top_->bus_addr = address;
            top_->bus_wdata = data;
        });
        queue_.push_back([this] { top_->bus_valid = 0; top_->bus_write = 0; });
        run(3);
    }
    int bus_read(int address) {
        queue_.push_back([this, address] {
            top_->bus_valid = 1;
            top_->bus_write = 0;
            top_->bus_addr = address;
        });
        queue_.push_back([this] { top_->bus_valid = 0; });
        run(3);
        return top_->bus_rdata;
    }
    void start() {
        queue_.push_back([this] { top_->start = 1; });
        queue_.push_back([this] { top_->start = 0; });
        run(2);
    }
    void read() {
        queue_.push_back([this] { top_->rd_req = 1; });
        queue_.push_back([this] { top_->rd_req = 0; });
        run(2);
    }

    // words seen at rd_valid, with the read command that fetched them
    struct Word {
        long read;
        std::array<unsigned, dq_count> data;
    };
    std::vector<Word> words;

    int code(int dq, int bits) const {
        std::uint64_t word = bits == 7 ? top_->dqs_delay : bits == 6 ? top_->vref : top_->fd;
        return static_cast<int>((word >> (bits * dq)) & ((1u << bits) - 1));
    }

private:
    const Parameters& p_;
    ReadPath* path_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vorgalow_model_top> top_;
    long half_ = 1;  // clk rises on even half periods
    std::deque<std::function<void()>> queue_;
    std::vector<PinEvent> events_;

    struct Sent {
        int dq_vs = -1, dqs_vs = -1, afen = -1, rx_rstb = -1, dqs_rstb = -1;
    } sent_;
    struct Zq {
        int pd = -1, pu = -1, vref = -1;
        bool pd_q = false, pu_q = false;
    } zq_;

    void half() {
        double t = half_ * half_period;
        bool rising = half_ % 2 == 0;

        // deser4 outputs up to this edge, in time order
        if (path_) {
            events_.clear();
            path_->advance(t, &events_);
            for (std::size_t k = 0; k < events_.size();) {
                double when = events_[k].time;
                for (; k < events_.size() && events_[k].time == when; ++k) apply(events_[k]);
                top_->eval();
            }
        }

        if (rising) {
            // the DRAM samples rd_cmd at this edge
            if (top_->rd_cmd) {
                ++reads;
                if (!path_) throw std::runtime_error("logic: a read command with no read path");
                path_->read_command(t);
            }
            if (top_->rd_valid) {
                Word word{reads - 1, {}};
                for (int i = 0; i < dq_count; ++i) word.data[i] = (top_->rd_data[i / 2] >> (16 * (i % 2))) & 0xffff;
                words.push_back(word);
            }
            top_->clk = 1;
            top_->eval();
            if (path_) send_controls(t);
            if (trace && top_->train_state == train_update) record();
        } else {
            top_->clk = 0;
            if (!queue_.empty()) {
                queue_.front()();
                queue_.pop_front();
            }
            comparators();
            top_->eval();
        }
        ++half_;
    }

    void apply(const PinEvent& e) {
        std::uint32_t bit = 1u << e.dq, nibble = 0xfu << (4 * e.dq), stages = 0x7u << (3 * e.dq);
        switch (e.pin) {
            case PinEvent::rwclk: top_->rx_rwclk = e.value ? top_->rx_rwclk | bit : top_->rx_rwclk & ~bit; break;
            case PinEvent::fwclk: top_->rx_fwclk = e.value ? top_->rx_fwclk | bit : top_->rx_fwclk & ~bit; break;
            case PinEvent::rq: top_->rx_rq = (top_->rx_rq & ~nibble) | (e.value << (4 * e.dq)); break;
            case PinEvent::fq: top_->rx_fq = (top_->rx_fq & ~nibble) | (e.value << (4 * e.dq)); break;
            case PinEvent::rp: top_->rx_rp = (top_->rx_rp & ~stages) | (e.value << (3 * e.dq)); break;
            case PinEvent::fp: top_->rx_fp = (top_->rx_fp & ~stages) | (e.value << (3 * e.dq)); break;
            case PinEvent::rphase: top_->rx_rphase = e.value ? top_->rx_rphase | bit : top_->rx_rphase & ~bit; break;
            case PinEvent::fphase: top_->rx_fphase = e.value ? top_->rx_fphase | bit : top_->rx_fphase & ~bit; break;
        }
    }

    // Codes, settings and resets as the logic drives them after this edge. A setting is
    // passed on only when it changes, because the read path restarts its AF loop on each.
    void send_controls(double t) {
        for (int i = 0; i < dq_count; ++i) {
            int delay = code(i, 7), vref = code(i, 6), fd = code(i, 5);
            path_->set_dqs_delay(i, delay);
            path_->set_vref(i, vref);
            path_->set_fd(i, fd);
        }
        if (top_->dq_vs != sent_.dq_vs) {
            sent_.dq_vs = top_->dq_vs;
            path_->set_dq_vs(sent_.dq_vs);
        }
        if (top_->dqs_vs != sent_.dqs_vs) {
            sent_.dqs_vs = top_->dqs_vs;
            path_->set_dqs_vs(sent_.dqs_vs);
        }
        if (top_->afen != sent_.afen) {
            sent_.afen = top_->afen;
            path_->set_afen(sent_.afen == 1);
        }
        if (top_->rx_dqs_rstb != sent_.dqs_rstb) {
            sent_.dqs_rstb = top_->rx_dqs_rstb;
            path_->set_dqs_reset(sent_.dqs_rstb == 0, t);
        }
        if (top_->rx_rstb != sent_.rx_rstb) {
            sent_.rx_rstb = top_->rx_rstb;
            path_->set_rx_reset(sent_.rx_rstb == 0, t);
        }
    }

    // zq_cmp outputs for the codes now driven, taken at the falling edge as the cells clock them
    void comparators() {
        int pd = top_->pd, pu = top_->pu, vref = top_->zq_vref;
        if (pd != zq_.pd || pu != zq_.pu || vref != zq_.vref) {
            zq_ = {pd, pu, vref, p_.zq_pd_q(pd, vref), p_.zq_pu_q(pd, pu, vref)};
        }
        top_->zq_pd_q = zq_.pd_q;
        top_->zq_pu_q = zq_.pu_q;
    }

    void record() {
        TracePoint point{top_->train_step, {}, {}, {}, top_->train_pass};
        for (int i = 0; i < dq_count; ++i) {
            point.delay[i] = code(i, 7);
            point.vref[i] = code(i, 6);
            point.fd[i] = code(i, 5);
        }
        points.push_back(point);
    }
};

void start_sequence(Harness& logic, const Registers& registers) {
    logic.release_reset();
    logic.bus_write(reg_reads_per_point, registers.reads_per_point);
    logic.bus_write(reg_train_window, registers.train_window);
    logic.bus_write(reg_afe, registers.dq_vs | registers.dqs_vs << 2 | (registers.afen ? 16 : 0));
    logic.start();
}

}  // namespace

TrainingResult calibrate_zq(const Parameters& parameters) {
    double begin = cpu_seconds();
    Harness logic(parameters, nullptr);
    start_sequence(logic, Registers{});
    logic.run_until([&] { return logic.top().sequence_step >= sequence_training; }, "ZQ does not end");
    TrainingResult result;
    result.pd = logic.top().pd;
    result.pu = logic.top().pu;
    result.zq_fail = logic.top().zq_fail;
    result.zq_timeout = logic.top().zq_timeout;
    result.cycles = logic.cycles();
    result.seconds = cpu_seconds() - begin;
    return result;
}

TrainingResult train(const ReadPath& path, const Registers& registers) {
    double begin = cpu_seconds();
    ReadPath line = path;
    line.keep_history(false);
    Harness logic(path.parameters(), &line);
    logic.trace = true;
    start_sequence(logic, registers);
    logic.run_until([&] { return logic.top().done; }, "the start-up sequence does not end");

    TrainingResult result;
    result.cycles = logic.cycles();
    result.reads = logic.reads;
    result.pd = logic.top().pd;
    result.pu = logic.top().pu;
    result.zq_fail = logic.top().zq_fail;
    result.zq_timeout = logic.top().zq_timeout;
    result.flags = logic.top().train_timeout;
    for (int i = 0; i < dq_count; ++i) {
        result.delay[i] = logic.code(i, 7);
        result.vref[i] = logic.code(i, 6);
        result.fd[i] = logic.code(i, 5);
    }
    for (int i = 0; i < dq_count; ++i) {
        result.latency[i] = logic.bus_read(reg_latency + i) & 0xf;
        result.delay_run[i] = logic.bus_read(reg_delay_run + i) & 0xff;
        int run = logic.bus_read(reg_vref_run + i);
        result.vref_first[i] = run & 0x3f;
        result.vref_last[i] = (run >> 8) & 0x3f;
    }
    result.samples_computed = line.computed_samples();
    result.samples_skipped = line.skipped_samples();
    result.trace = std::move(logic.points);
    result.seconds = cpu_seconds() - begin;
    return result;
}

}  // namespace orgalow::model
