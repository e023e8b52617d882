#pragma once
// The logic (orgalow_top, Verilated) run against the link model.
#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <utility>
#include <vector>

#include "model/parameters.hpp"
#include "model/readpath.hpp"

namespace orgalow::model {

// Registers that the harness writes before the start pulse. The rest keep their reset values.
struct Registers {
    int reads_per_point = 4;
    int train_window = 48;
    bool afen = true;
    int dq_vs = 1, dqs_vs = 3;
};

// One code point of a training sweep, as the logic judged it
struct TracePoint {
    int step;  // read_train's step: 0 DQS delay, 1 Vref, 2 clipped Vref, 3 fd, 4 DQS delay again, 5 final
    std::array<int, dq_count> delay, vref, fd;
    unsigned pass;  // one bit for each DQ
};

struct TrainingResult {
    int pd = 0, pu = 0;
    bool zq_fail = false, zq_timeout = false;
    unsigned flags = 0;  // train_timeout, one bit for each DQ
    std::array<int, dq_count> delay{}, vref{}, fd{}, latency{}, delay_run{}, vref_first{}, vref_last{};
    long cycles = 0, reads = 0;
    long samples_computed = 0, samples_skipped = 0;
    double seconds = 0;  // CPU time of the run
    std::vector<TracePoint> trace;
};

// Runs the start-up sequence up to the end of ZQ, with the comparators on the characterised
// replicas and Vref table. No read is made, so the channel need not be known yet.
TrainingResult calibrate_zq(const Parameters& parameters);

// Runs the whole start-up sequence (reset, ZQ, read training) against the read path and reads
// back the codes and flags.
TrainingResult train(const ReadPath& path, const Registers& registers);

// Register addresses that the harness and the benches use
namespace reg {
constexpr int status = 0x01, read_count = 0x04, reads_per_point = 0x0a, train_window = 0x0b, train_timeout = 0x0d,
              zq_timeout = 0x13, afe = 0x19, latency = 0x38, delay_run = 0x58, vref_run = 0x60;
}

// The Verilated logic stepped half a clk period at a time against a read path, with clk at
// 100 MHz and the controller's inputs changed on its falling edge. Benches may replace the ZQ
// comparators and the DRAM's reaction to rd_cmd, and add timed input changes of their own
// between the clk edges (a write clock, for example).
class LogicSession {
public:
    // `path` may be null when no read is made
    LogicSession(const Parameters& parameters, ReadPath* path);
    ~LogicSession();
    LogicSession(const LogicSession&) = delete;
    LogicSession& operator=(const LogicSession&) = delete;

    // ZQ comparator outputs for the codes driven, asked on every clk falling edge. The default
    // solves the characterised replicas only when a code changes.
    using Comparators = std::function<std::pair<bool, bool>(int pd, int pu, int zq_vref)>;
    void set_comparators(Comparators comparators);
    // What the DRAM does with rd_cmd seen high at the clk rising edge at `time`. The default
    // is the read path's own PRBS7 burst.
    void set_read_command(std::function<void(double time)> command);
    // An input change at `time`, run in time order with the slice's pin events. It returns
    // whether it changed an input, which then gets an eval.
    void at(double time, std::function<bool()> action);
    // While held, p0..p2 of every deser4 keep the values they had (control runs of a bench).
    void hold_stages(bool hold);

    // controller side, each access applied on the following clk falling edges
    void release_reset();
    void write_register(int address, int value);
    int read_register(int address);
    void start();
    void request_read();
    void write(const std::vector<std::array<std::uint16_t, dq_count>>& words);

    void run(long cycles);
    // Runs until `condition` holds, and returns false if `limit` cycles passed first.
    bool run_until(const std::function<bool()>& condition, long limit);

    long cycles() const;
    double now() const;
    long read_commands() const;
    long stage_events() const;  // p0..p2 and phase changes handed to the logic

    bool done() const;
    bool busy() const;
    bool zq_fail() const;
    bool zq_timeout() const;
    unsigned train_timeout() const;
    int sequence_step() const;  // 0 idle, 1 reset, 2 ZQ, 3 training, 4 done
    int pd() const;
    int pu() const;
    int delay(int dq) const;
    int vref(int dq) const;
    int fd(int dq) const;

    // write side
    void set_tx_wclk(bool high);
    bool tx_rstb() const;
    bool tx_ck_en() const;
    unsigned tx_dq(int dq) const;
    unsigned tx_dqs() const;
    bool tx_oe_dq() const;
    bool tx_oe_dqs() const;
    bool rx_dqs_rstb() const;

    // words at rd_valid, with the number of the last read command before them (0 first)
    struct ReadWord {
        long read;
        std::array<unsigned, dq_count> data;
    };
    const std::vector<ReadWord>& read_words() const;

    void keep_trace(bool keep);
    const std::vector<TracePoint>& trace() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace orgalow::model
