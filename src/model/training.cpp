#include "model/training.hpp"

#include <cstdint>
#include <ctime>
#include <deque>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>

#include "Vorgalow_model_top.h"
#include "verilated.h"

namespace orgalow::model {

namespace {

constexpr double half_period = 5e-9;  // clk at 100 MHz
constexpr long cycle_limit = 1500000;  // beyond the logic's own ZQ and training time-outs

constexpr int sequence_training = 3;
constexpr int train_update = 3;

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

}  // namespace

struct LogicSession::State {
    State(const Parameters& parameters, ReadPath* path) : p(parameters), path(path) {
        context = std::make_unique<VerilatedContext>();
        top = std::make_unique<Vorgalow_model_top>(context.get());
        top->rst_n = 0;
        top->eval();
    }

    const Parameters& p;
    ReadPath* path;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vorgalow_model_top> top;
    long half = 1;  // clk rises on even half periods
    double current = 0;  // the last instant run
    std::deque<std::function<void()>> queue;
    std::multimap<double, std::function<bool()>> actions;
    std::vector<PinEvent> events;

    Comparators comparators;
    std::function<void(double)> read_command;
    bool trace = false, stages_held = false;
    std::vector<TracePoint> points;
    std::vector<ReadWord> words;
    long reads = 0, stage_events = 0;

    struct Sent {
        int dq_vs = -1, dqs_vs = -1, afen = -1, rx_rstb = -1, dqs_rstb = -1;
    } sent;
    struct Zq {
        int pd = -1, pu = -1, vref = -1;
        bool pd_q = false, pu_q = false;
    } zq;

    long cycles() const { return half / 2; }

    int code(int dq, int bits) const {
        std::uint64_t word = bits == 7 ? top->dqs_delay : bits == 6 ? top->vref : top->fd;
        return static_cast<int>((word >> (bits * dq)) & ((1u << bits) - 1));
    }

    void run(long count) {
        for (long end = half + 2 * count; half < end;) step();
    }

    // Pin events of the read path and the bench's timed actions up to the coming edge, in time
    // order, each instant followed by an eval when it changed an input.
    void inputs_until(double t) {
        events.clear();
        if (path) path->advance(t, &events);
        std::size_t k = 0;
        constexpr double never = std::numeric_limits<double>::infinity();
        for (;;) {
            double event_time = k < events.size() ? events[k].time : never;
            double action_time = !actions.empty() && actions.begin()->first <= t ? actions.begin()->first : never;
            double when = std::min(event_time, action_time);
            if (when == never) break;
            current = when;
            bool changed = false;
            for (; k < events.size() && events[k].time == when; ++k) changed = apply(events[k]) || changed;
            while (!actions.empty() && actions.begin()->first == when) {
                auto action = std::move(actions.begin()->second);
                actions.erase(actions.begin());
                changed = action() || changed;
            }
            if (changed) top->eval();
        }
    }

    void step() {
        double t = half * half_period;
        bool rising = half % 2 == 0;
        inputs_until(t);
        current = t;

        if (rising) {
            // the DRAM samples rd_cmd at this edge
            if (top->rd_cmd) {
                ++reads;
                if (read_command) read_command(t);
                else if (path) path->read_command(t);
                else throw std::runtime_error("logic: a read command with no read path");
            }
            if (top->rd_valid) {
                ReadWord word{reads - 1, {}};
                for (int i = 0; i < dq_count; ++i) word.data[i] = (top->rd_data[i / 2] >> (16 * (i % 2))) & 0xffff;
                words.push_back(word);
            }
            top->clk = 1;
            top->eval();
            if (path) send_controls(t);
            if (trace && top->train_state == train_update) record();
        } else {
            top->clk = 0;
            if (!queue.empty()) {
                queue.front()();
                queue.pop_front();
            }
            sample_comparators();
            top->eval();
        }
        ++half;
    }

    bool apply(const PinEvent& e) {
        std::uint32_t bit = 1u << e.dq, nibble = 0xfu << (4 * e.dq), stages = 0x7u << (3 * e.dq);
        switch (e.pin) {
            case PinEvent::rwclk: top->rx_rwclk = e.value ? top->rx_rwclk | bit : top->rx_rwclk & ~bit; break;
            case PinEvent::fwclk: top->rx_fwclk = e.value ? top->rx_fwclk | bit : top->rx_fwclk & ~bit; break;
            case PinEvent::rq: top->rx_rq = (top->rx_rq & ~nibble) | (e.value << (4 * e.dq)); break;
            case PinEvent::fq: top->rx_fq = (top->rx_fq & ~nibble) | (e.value << (4 * e.dq)); break;
            case PinEvent::rp:
                if (stages_held) return false;
                ++stage_events;
                top->rx_rp = (top->rx_rp & ~stages) | (e.value << (3 * e.dq));
                break;
            case PinEvent::fp:
                if (stages_held) return false;
                ++stage_events;
                top->rx_fp = (top->rx_fp & ~stages) | (e.value << (3 * e.dq));
                break;
            case PinEvent::rphase:
                ++stage_events;
                top->rx_rphase = e.value ? top->rx_rphase | bit : top->rx_rphase & ~bit;
                break;
            case PinEvent::fphase:
                ++stage_events;
                top->rx_fphase = e.value ? top->rx_fphase | bit : top->rx_fphase & ~bit;
                break;
        }
        return true;
    }

    // Codes, settings and resets as the logic drives them after this edge. A setting is
    // passed on only when it changes, because the read path restarts its AF loop on each.
    void send_controls(double t) {
        for (int i = 0; i < dq_count; ++i) {
            path->set_dqs_delay(i, code(i, 7));
            path->set_vref(i, code(i, 6));
            path->set_fd(i, code(i, 5));
        }
        if (top->dq_vs != sent.dq_vs) {
            sent.dq_vs = top->dq_vs;
            path->set_dq_vs(sent.dq_vs);
        }
        if (top->dqs_vs != sent.dqs_vs) {
            sent.dqs_vs = top->dqs_vs;
            path->set_dqs_vs(sent.dqs_vs);
        }
        if (top->afen != sent.afen) {
            sent.afen = top->afen;
            path->set_afen(sent.afen == 1);
        }
        if (top->rx_dqs_rstb != sent.dqs_rstb) {
            sent.dqs_rstb = top->rx_dqs_rstb;
            path->set_dqs_reset(sent.dqs_rstb == 0, t);
        }
        if (top->rx_rstb != sent.rx_rstb) {
            sent.rx_rstb = top->rx_rstb;
            path->set_rx_reset(sent.rx_rstb == 0, t);
        }
    }

    // zq_cmp outputs for the codes now driven, taken at the falling edge as the cells clock them
    void sample_comparators() {
        int pd = top->pd, pu = top->pu, vref = top->zq_vref;
        if (comparators) {
            auto [pd_q, pu_q] = comparators(pd, pu, vref);
            top->zq_pd_q = pd_q;
            top->zq_pu_q = pu_q;
            return;
        }
        if (pd != zq.pd || pu != zq.pu || vref != zq.vref) zq = {pd, pu, vref, p.zq_pd_q(pd, vref), p.zq_pu_q(pd, pu, vref)};
        top->zq_pd_q = zq.pd_q;
        top->zq_pu_q = zq.pu_q;
    }

    void record() {
        TracePoint point{top->train_step, {}, {}, {}, top->train_pass};
        for (int i = 0; i < dq_count; ++i) {
            point.delay[i] = code(i, 7);
            point.vref[i] = code(i, 6);
            point.fd[i] = code(i, 5);
        }
        points.push_back(point);
    }
};

LogicSession::LogicSession(const Parameters& parameters, ReadPath* path)
    : state_(std::make_unique<State>(parameters, path)) {}
LogicSession::~LogicSession() = default;

void LogicSession::set_comparators(Comparators comparators) { state_->comparators = std::move(comparators); }
void LogicSession::set_read_command(std::function<void(double)> command) { state_->read_command = std::move(command); }
void LogicSession::at(double time, std::function<bool()> action) {
    if (time < state_->current) throw std::runtime_error("logic: an input change in the past");
    state_->actions.emplace(time, std::move(action));
}
void LogicSession::hold_stages(bool hold) { state_->stages_held = hold; }

void LogicSession::release_reset() {
    run(8);
    state_->queue.push_back([this] { state_->top->rst_n = 1; });
    run(4);
}

void LogicSession::write_register(int address, int value) {
    auto& top = state_->top;
    state_->queue.push_back([&top, address, value] {
        top->bus_valid = 1;
        top->bus_write = 1;
        top->bus_addr = address;
        top->bus_wdata = value;
    });
    state_->queue.push_back([&top] { top->bus_valid = 0; top->bus_write = 0; });
    run(3);
}

int LogicSession::read_register(int address) {
    auto& top = state_->top;
    state_->queue.push_back([&top, address] {
        top->bus_valid = 1;
        top->bus_write = 0;
        top->bus_addr = address;
    });
    state_->queue.push_back([&top] { top->bus_valid = 0; });
    run(3);
    return top->bus_rdata;
}

void LogicSession::start() {
    auto& top = state_->top;
    state_->queue.push_back([&top] { top->start = 1; });
    state_->queue.push_back([&top] { top->start = 0; });
    run(2);
}

void LogicSession::request_read() {
    auto& top = state_->top;
    state_->queue.push_back([&top] { top->rd_req = 1; });
    state_->queue.push_back([&top] { top->rd_req = 0; });
    run(2);
}

// One wr_valid cycle for each word; the call returns once the last has been presented.
void LogicSession::write(const std::vector<std::array<std::uint16_t, dq_count>>& words) {
    auto& top = state_->top;
    for (const auto& word : words)
        state_->queue.push_back([&top, word] {
            top->wr_valid = 1;
            for (int i = 0; i < dq_count; ++i) {
                int index = i / 2, shift = 16 * (i % 2);
                top->wr_data[index] = (top->wr_data[index] & ~(0xffffu << shift)) | (std::uint32_t(word[i]) << shift);
            }
        });
    state_->queue.push_back([&top] { top->wr_valid = 0; });
    run(static_cast<long>(words.size()) + 1);
}

void LogicSession::run(long cycles) { state_->run(cycles); }

bool LogicSession::run_until(const std::function<bool()>& condition, long limit) {
    for (long end = cycles() + limit; !condition();) {
        if (cycles() >= end) return false;
        state_->step();
    }
    return true;
}

long LogicSession::cycles() const { return state_->cycles(); }
double LogicSession::now() const { return state_->current; }
long LogicSession::read_commands() const { return state_->reads; }
long LogicSession::stage_events() const { return state_->stage_events; }

bool LogicSession::done() const { return state_->top->done; }
bool LogicSession::busy() const { return state_->top->busy; }
bool LogicSession::zq_fail() const { return state_->top->zq_fail; }
bool LogicSession::zq_timeout() const { return state_->top->zq_timeout; }
unsigned LogicSession::train_timeout() const { return state_->top->train_timeout; }
int LogicSession::sequence_step() const { return state_->top->sequence_step; }
int LogicSession::pd() const { return state_->top->pd; }
int LogicSession::pu() const { return state_->top->pu; }
int LogicSession::delay(int dq) const { return state_->code(dq, 7); }
int LogicSession::vref(int dq) const { return state_->code(dq, 6); }
int LogicSession::fd(int dq) const { return state_->code(dq, 5); }

void LogicSession::set_tx_wclk(bool high) { state_->top->tx_wclk = high; }
bool LogicSession::tx_rstb() const { return state_->top->tx_rstb; }
bool LogicSession::tx_ck_en() const { return state_->top->tx_ck_en; }
unsigned LogicSession::tx_dq(int dq) const { return (state_->top->tx_dq >> (8 * dq)) & 0xff; }
unsigned LogicSession::tx_dqs() const { return state_->top->tx_dqs; }
bool LogicSession::tx_oe_dq() const { return state_->top->tx_oe_dq; }
bool LogicSession::tx_oe_dqs() const { return state_->top->tx_oe_dqs; }
bool LogicSession::rx_dqs_rstb() const { return state_->top->rx_dqs_rstb; }

const std::vector<LogicSession::ReadWord>& LogicSession::read_words() const { return state_->words; }
void LogicSession::keep_trace(bool keep) { state_->trace = keep; }
const std::vector<TracePoint>& LogicSession::trace() const { return state_->points; }

namespace {

void start_sequence(LogicSession& logic, const Registers& registers) {
    logic.release_reset();
    logic.write_register(reg::reads_per_point, registers.reads_per_point);
    logic.write_register(reg::train_window, registers.train_window);
    logic.write_register(reg::afe, registers.dq_vs | registers.dqs_vs << 2 | (registers.afen ? 16 : 0));
    logic.start();
}

void run_within_limit(LogicSession& logic, const std::function<bool()>& condition, const char* what) {
    if (!logic.run_until(condition, cycle_limit - logic.cycles()))
        throw std::runtime_error(std::string("logic: ") + what + " within the cycle limit");
}

}  // namespace

TrainingResult calibrate_zq(const Parameters& parameters) {
    double begin = cpu_seconds();
    LogicSession logic(parameters, nullptr);
    start_sequence(logic, Registers{});
    run_within_limit(logic, [&] { return logic.sequence_step() >= sequence_training; }, "ZQ does not end");
    TrainingResult result;
    result.pd = logic.pd();
    result.pu = logic.pu();
    result.zq_fail = logic.zq_fail();
    result.zq_timeout = logic.zq_timeout();
    result.cycles = logic.cycles();
    result.seconds = cpu_seconds() - begin;
    return result;
}

TrainingResult train(const ReadPath& path, const Registers& registers) {
    double begin = cpu_seconds();
    ReadPath line = path;
    line.keep_history(false);
    LogicSession logic(path.parameters(), &line);
    logic.keep_trace(true);
    start_sequence(logic, registers);
    run_within_limit(logic, [&] { return logic.done(); }, "the start-up sequence does not end");

    TrainingResult result;
    result.cycles = logic.cycles();
    result.reads = logic.read_commands();
    result.pd = logic.pd();
    result.pu = logic.pu();
    result.zq_fail = logic.zq_fail();
    result.zq_timeout = logic.zq_timeout();
    result.flags = logic.train_timeout();
    for (int i = 0; i < dq_count; ++i) {
        result.delay[i] = logic.delay(i);
        result.vref[i] = logic.vref(i);
        result.fd[i] = logic.fd(i);
    }
    for (int i = 0; i < dq_count; ++i) {
        result.latency[i] = logic.read_register(reg::latency + i) & 0xf;
        result.delay_run[i] = logic.read_register(reg::delay_run + i) & 0xff;
        int run = logic.read_register(reg::vref_run + i);
        result.vref_first[i] = run & 0x3f;
        result.vref_last[i] = (run >> 8) & 0x3f;
    }
    result.samples_computed = line.computed_samples();
    result.samples_skipped = line.skipped_samples();
    result.trace = logic.trace();
    result.seconds = cpu_seconds() - begin;
    return result;
}

}  // namespace orgalow::model
