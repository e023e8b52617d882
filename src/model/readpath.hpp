#pragma once
// The read path of eight DQ and their shared strobe, stepped on a grid of 32 samples a UI.
// Each pad or receiver output is the sum of characterised step responses, one for every
// edge that the DRAM side makes, so a sample costs the same whatever the traffic. The AF
// loop, the strobe receiver, the samplers and deser4 run on top of those sums in time order.
#include <array>
#include <deque>
#include <vector>

#include "model/parameters.hpp"

namespace orgalow::model {

constexpr int dq_count = 8;

// Outputs of the slice towards orgalow_top, as events in time order.
struct PinEvent {
    enum Pin { rwclk, fwclk, rq, fq, rp, fp, rphase, fphase };
    double time;
    int dq;
    Pin pin;
    unsigned value;  // wclk and phase 0 or 1, q0..q3 as bits 0..3, p0..p2 as bits 0..2
};

// One clock edge at a sampler: the clock crossing, the sampler and its decision.
struct Strike {
    double clock;
    bool rise;  // the rise sampler, on a DQS rising edge
    bool decision;
    double value;  // aperture mean less the sampler offset
};

// A DRAM-side burst of data slots: lines 0 and 9 are the neighbours outside the byte, 1..8
// are DQ0..DQ7. Each line's edges come `skew` after the strobe's.
struct Burst {
    double preamble = 0;  // start of the first preamble slot
    int slots = 16;
    std::array<std::vector<bool>, dq_count + 2> bits;
    std::array<double, dq_count + 2> skew{};
};

class ReadPath {
public:
    ReadPath(const Parameters& parameters, double bit_rate);

    double ui() const { return ui_; }
    double dt() const { return dt_; }
    const Parameters& parameters() const { return p_; }

    // codes and settings, as orgalow_top drives them
    void set_dqs_delay(int dq, int code);
    void set_vref(int dq, int code);
    void set_fd(int dq, int code);
    void set_dq_vs(int code);
    void set_dqs_vs(int code);
    void set_afen(bool on);
    void set_rx_reset(bool held, double time);   // rx_rstb low holds every deser4
    void set_dqs_reset(bool held, double time);  // rx_dqs_rstb low holds the strobe receiver's y low
    void set_skew(int line, double seconds);     // DRAM-side DQS-to-DQ skew of line 0..9
    double skew(int line) const { return skew_[line]; }

    // rd_cmd seen high at a clk rising edge: the next 16 bits of every DQ's PRBS7
    void read_command(double time);
    void burst(const Burst& burst);

    // Runs the grid to `time` and hands over the pin events up to it. Without a kept history,
    // stretches of idle line are jumped over (see skip_idle).
    void advance(double time, std::vector<PinEvent>* events = nullptr);
    long skipped_samples() const { return skipped_; }
    long computed_samples() const { return n_ - skipped_; }

    // ZQ comparators against the vref_dac code zq_vref
    bool zq_pd_q(int pd, int vref_code) const;
    bool zq_pu_q(int pd, int pu, int vref_code) const;

    // Record of what happened, for the figures: the sampler-input waveform of each DQ (its
    // time axis is sample k at k dt), the clock edges at its samplers, and the bursts.
    void keep_history(bool keep) { keep_history_ = keep; }
    const std::vector<double>& output(int dq) const { return history_[dq]; }
    const std::vector<Strike>& strikes(int dq) const { return strikes_[dq]; }
    const std::vector<Burst>& bursts() const { return bursts_; }
    struct StrobeEdge {
        double time;
        bool rising;
    };
    const std::vector<StrobeEdge>& strobe_history() const { return strobe_history_; }
    double output_delay() const { return output_delay_; }  // DRAM edge to the middle of the CTLE output swing
    double aperture_window() const { return aperture_window_; }

    // The data slot that a sampling instant on line `dq` falls in, by the timing plan, or -1.
    // `burst_index` returns which burst.
    int slot_at(int dq, double instant, int* burst_index) const;

private:
    struct Kind {
        Response response;
        double decay = 0;  // of the tail, per sample
        // the response on the sample grid, for 256 phases of an edge between two samples,
        // filled as edges need them
        std::vector<std::vector<double>> phases;
    };
    struct TailStart {
        long sample;
        int kind;
        double sign, start;
    };
    struct Line {
        std::vector<double> ring;
        long ring_end = -1;  // last sample that an edge's ring reaches
        int kind_begin = 0, kind_end = 0;  // the kinds of response that this line sums
        double level = 0;
        std::array<double, 14> tail{};
        std::deque<TailStart> starts;
    };
    struct EdgeOrder {
        double time;
        int line;  // 0..9 data lines, 10 DQS_t, 11 DQS_c
        int kind;  // 0 rise, 1 fall, 2 release
    };
    struct Step {
        double middle, size;
    };
    struct Deser {
        long count = -1;  // edges since release, -1 while held
        bool wclk = false, phase = false;
        bool last = false;
        unsigned word = 0;    // the last four bits taken, the newest in bit 3
        unsigned stages = 0;  // p0..p2 as last sent
    };
    struct PendingStrike {
        double clock;
        bool rise;
    };

    void add(Line& line, int kind, double time, double sign, long now);
    double dfe_size() const;
    double zero_crossing(bool rising) const;
    double line_value(Line& line, long n);
    void step_sample();
    void skip_idle(double limit);
    bool held_idle(long from, long to) const;
    void strobe_edge(double time, bool rising);
    void strike(int dq, const PendingStrike& pending, std::vector<PinEvent>* sink);
    double output_at(int dq, double time) const;

    const Parameters& p_;
    double ui_, dt_;
    long n_ = 0;  // next sample to compute
    std::vector<Kind> kinds_;  // 0..3 DQ rise, fall, crosstalk left, right; 4..8 strobe legs; 9..13 those at the CTLE output
    std::array<Line, dq_count> dq_lines_;
    Line strobe_true_, strobe_comp_, strobe_true_out_, strobe_comp_out_;
    std::deque<EdgeOrder> orders_;
    std::vector<Burst> bursts_;
    double last_slot_end_ = -1;

    std::array<int, dq_count> dqs_code_{}, vref_code_{}, fd_code_{};
    std::array<double, dq_count + 2> skew_{};
    int dq_vs_ = 1, dqs_vs_ = 3;
    bool afen_ = true;

    // AF loop of each DQ
    std::array<bool, dq_count> y_{};
    std::array<double, dq_count> offset_base_{}, previous_{};
    std::array<std::vector<Step>, dq_count> steps_;
    double step_width_ = 0;

    // strobe receiver
    bool strobe_y_ = false, strobe_held_ = false, rx_held_ = true;
    std::deque<double> strobe_recent_;
    double dqs_release_ = 0, rx_release_ = 0;

    // samplers and deser4
    std::array<std::deque<PendingStrike>, dq_count> pending_;
    std::array<std::array<Deser, 2>, dq_count> deser_;
    double aperture_window_ = 0, output_delay_ = 0;
    std::vector<PinEvent> outbox_;

    std::array<std::vector<bool>, dq_count + 2> streams_;
    long reads_ = 0;
    long skipped_ = 0, next_skip_ = 0;
    bool keep_history_ = false;
    std::array<std::vector<double>, dq_count> history_;
    std::array<std::deque<double>, dq_count> recent_;
    long recent_start_ = 0;
    std::array<std::vector<Strike>, dq_count> strikes_;
    std::vector<StrobeEdge> strobe_history_;
};

// DRAM-side DQS-to-DQ skew of DQ0, and the further skews of DQ1..DQ7, from fixed seeds.
std::array<double, dq_count> dram_skews();

// PRBS7 seeds of the DRAM side's DQ0..DQ7, and of the neighbours outside the byte.
constexpr std::array<unsigned, dq_count + 2> read_seeds = {0x55, 0x7f, 0x25, 0x4b, 0x13, 0x5a, 0x39, 0x66, 0x0f, 0x2a};

}  // namespace orgalow::model
