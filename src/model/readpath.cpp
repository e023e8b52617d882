#include "model/readpath.hpp"

#include "common/skew.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <random>
#include <stdexcept>

#include "common/prbs.hpp"
#include "model/ctle.hpp"

namespace orgalow::model {

namespace {

constexpr double head_time = 8e-9;   // ring part of each response; an exponential follows
constexpr int samples_per_ui = 32;
constexpr double read_latency = 40e-9;
constexpr int preamble_slots = 4, postamble_slots = 3;
enum {
    dq_rise, dq_fall, left_crosstalk, right_crosstalk,
    true_rise, true_fall, comp_rise, comp_fall, comp_release,
    true_rise_out, true_fall_out, comp_rise_out, comp_fall_out, comp_release_out
};
constexpr int to_output = true_rise_out - true_rise;

// Time of the first crossing of `level` by a response, searched on its fine grid.
double response_crossing(const Response& r, double level) {
    for (std::size_t k = 1; k < r.head.size(); ++k) {
        double a = r.head[k - 1] - level, b = r.head[k] - level;
        if ((a < 0) != (b < 0)) return (k - 1 + a / (a - b)) * r.step;
    }
    throw std::runtime_error("readpath: a response never crosses half its swing");
}

}  // namespace

std::array<double, dq_count> dram_skews() {
    // the lane's own draw (common/skew), so the model and the lane see the same DRAM side
    std::array<double, dq_count> skews{};
    for (int i = 0; i < dq_count; ++i) skews[i] = dram_dq_skew(i);
    return skews;
}

ReadPath::ReadPath(const Parameters& parameters, double bit_rate)
    : p_(parameters), ui_(1 / bit_rate), dt_(ui_ / samples_per_ui) {
    // DQ responses at the CTLE output, strobe legs at the pads and at the CTLE output
    const Response* pads[] = {&p_.dq_rise, &p_.dq_fall, &p_.crosstalk_left, &p_.crosstalk_right};
    for (const Response* pad : pads) kinds_.push_back({filter(*pad, p_.ctle, 30e-9), 0, {}});
    for (const Response* leg : {&p_.strobe_true_rise, &p_.strobe_true_fall, &p_.strobe_comp_rise, &p_.strobe_comp_fall,
                                &p_.strobe_comp_release})
        kinds_.push_back({*leg, 0, {}});
    for (int leg = true_rise; leg <= comp_release; ++leg) kinds_.push_back({filter(kinds_[leg].response, p_.ctle, 30e-9), 0, {}});
    for (auto& kind : kinds_) kind.decay = kind.response.tail_tau > 0 ? std::exp(-dt_ / kind.response.tail_tau) : 0;

    std::size_t ring = static_cast<std::size_t>(head_time / dt_) + 4;
    auto set_up = [ring](Line& line, int first, int last) {
        line.ring.assign(ring, 0);
        line.kind_begin = first;
        line.kind_end = last + 1;
    };
    for (auto& line : dq_lines_) set_up(line, dq_rise, right_crosstalk);
    set_up(strobe_true_, true_rise, true_fall);
    set_up(strobe_comp_, comp_rise, comp_release);
    set_up(strobe_true_out_, true_rise_out, true_fall_out);
    set_up(strobe_comp_out_, comp_rise_out, comp_release_out);
    strobe_true_.level = strobe_comp_.level = p_.low_level;

    double swing = kinds_[dq_rise].response.final_value;
    output_delay_ = (response_crossing(kinds_[dq_rise].response, swing / 2) +
                     response_crossing(kinds_[dq_fall].response, kinds_[dq_fall].response.final_value / 2)) / 2;
    aperture_window_ = p_.aperture / 0.8;
    step_width_ = p_.offset_step_time / 1.8124;  // 10-90 % of an erf step is 1.8124 widths

    for (int i = 0; i < dq_count; ++i) {
        dqs_code_[i] = 64;
        vref_code_[i] = 19;
        fd_code_[i] = 0;
    }
    auto skews = dram_skews();
    for (int i = 0; i < dq_count; ++i) skew_[i + 1] = skews[i];
    for (int line = 0; line < dq_count + 2; ++line) streams_[line] = prbs7(read_seeds[line], 127);
    set_afen(true);
}

// Offset at the output: the step that fbdelay saw at its vs code, scaled to the code in use
// by the slow ramps, with their sign (positive where the DFE sign holds).
double ReadPath::dfe_size() const {
    if (std::isnan(p_.vos_dfe[dq_vs_]))
        throw std::runtime_error("the DQ receiver's VOS at vs code " + std::to_string(dq_vs_) + " was not characterised");
    return -p_.offset_step * p_.vos_dfe[dq_vs_] / std::abs(p_.vos_dfe[p_.dq_vs]);
}

void ReadPath::set_dqs_delay(int dq, int code) {
    if (code < 0 || code > 127) throw std::runtime_error("dqs_delay code out of range");
    dqs_code_.at(dq) = code;
}
void ReadPath::set_vref(int dq, int code) {
    if (code < 0 || code > 63) throw std::runtime_error("vref code out of range");
    vref_code_.at(dq) = code;
}
void ReadPath::set_fd(int dq, int code) {
    if (code < 0 || code > 31) throw std::runtime_error("fd code out of range");
    fd_code_.at(dq) = code;
}
void ReadPath::set_dq_vs(int code) { dq_vs_ = std::clamp(code, 0, 3); set_afen(afen_); }
void ReadPath::set_dqs_vs(int code) { dqs_vs_ = std::clamp(code, 0, 3); }
void ReadPath::set_afen(bool on) {
    afen_ = on;
    // the DFE offset favours 1 while y is low
    double size = dfe_size();
    for (int i = 0; i < dq_count; ++i) {
        steps_[i].clear();
        offset_base_[i] = on ? (y_[i] ? -size : size) : 0;
    }
}
void ReadPath::set_rx_reset(bool held, double time) {
    if (held == rx_held_) return;
    rx_held_ = held;
    rx_release_ = time;
    // the Johnson counter clears at once, which takes wclk and phase low
    for (int i = 0; i < dq_count; ++i)
        for (int side = 0; side < 2; ++side) {
            Deser& d = deser_[i][side];
            d.count = held ? -1 : 0;
            if (!held) continue;
            if (d.wclk) outbox_.push_back({time, i, side == 0 ? PinEvent::rwclk : PinEvent::fwclk, 0});
            if (d.phase) outbox_.push_back({time, i, side == 0 ? PinEvent::rphase : PinEvent::fphase, 0});
            d.wclk = d.phase = false;
        }
}
void ReadPath::set_dqs_reset(bool held, double time) {
    strobe_held_ = held;
    if (held) strobe_y_ = false;
    else dqs_release_ = time;
}
void ReadPath::set_skew(int line, double seconds) { skew_.at(line) = seconds; }

void ReadPath::read_command(double time) {
    Burst b;
    b.preamble = time + read_latency;
    b.slots = 16;
    for (int line = 0; line < dq_count + 2; ++line)
        for (int k = 0; k < 16; ++k) b.bits[line].push_back(streams_[line][(reads_ * 16 + k) % 127]);
    b.skew = skew_;
    ++reads_;
    burst(b);
}

void ReadPath::burst(const Burst& b) {
    if (b.preamble < (n_ + 1) * dt_) throw std::runtime_error("readpath: a burst that starts in the past");
    if (b.preamble < last_slot_end_) throw std::runtime_error("readpath: a burst that overlaps the one before");
    for (const auto& bits : b.bits)
        if (static_cast<int>(bits.size()) != b.slots) throw std::runtime_error("readpath: a line with the wrong number of bits");
    double data = b.preamble + preamble_slots * ui_;
    int total = preamble_slots + b.slots + postamble_slots;
    last_slot_end_ = b.preamble + total * ui_;

    // data lines: driven low outside the data slots, from low
    for (int line = 0; line < dq_count + 2; ++line) {
        bool level = false;
        for (int k = 0; k <= b.slots; ++k) {
            bool next = k < b.slots && b.bits[line][k];
            if (next != level) orders_.push_back({data + k * ui_ + b.skew[line], line, next ? 0 : 1});
            level = next;
        }
    }
    // strobe: DQS_t high in the even slots up to the postamble's low slot; DQS_c the other way
    // from its first edge, then let go from high at the end
    bool t = false, c = false;
    for (int slot = 0; slot < total; ++slot) {
        bool high = slot % 2 == 0 && slot < total - 1;
        double when = b.preamble + slot * ui_;
        if (high != t) orders_.push_back({when, 10, high ? 0 : 1});
        if (slot > 0 && !high != c) orders_.push_back({when, 11, !high ? 0 : 1});
        t = high;
        if (slot > 0) c = !high;
    }
    if (c) orders_.push_back({last_slot_end_, 11, 2});
    std::stable_sort(orders_.begin(), orders_.end(), [](const EdgeOrder& a, const EdgeOrder& b) { return a.time < b.time; });
    if (keep_history_) bursts_.push_back(b);
}

void ReadPath::add(Line& line, int kind, double time, double sign, long now) {
    Kind& k = kinds_[kind];
    long first = std::max(now, static_cast<long>(std::ceil(time / dt_ - 1e-9)));
    long last = static_cast<long>(std::floor((time + head_time) / dt_));
    long size = static_cast<long>(line.ring.size());
    if (last - now >= size) throw std::runtime_error("readpath: an edge registered too early for the ring");

    // The edge's phase against the grid is rounded to 1/256 of a sample (under 0.08 ps),
    // far inside the 1 ps grid of the stored responses.
    double offset = std::max(0.0, (first * dt_ - time) / dt_);
    long whole = static_cast<long>(std::floor(offset));
    int phase = static_cast<int>(std::lround((offset - whole) * 256));
    if (phase == 256) phase = 0, ++whole;
    if (k.phases.empty()) k.phases.resize(256);
    auto& table = k.phases[phase];
    if (table.empty()) {
        std::size_t length = static_cast<std::size_t>(head_time / dt_) + 8;
        table.resize(length);
        for (std::size_t j = 0; j < length; ++j) table[j] = k.response.at((j + phase / 256.0) * dt_);
    }
    if (whole + (last - first) >= static_cast<long>(table.size())) throw std::runtime_error("readpath: an edge beyond its table");
    const double* from = table.data() + whole;
    double* ring = line.ring.data();
    for (long m = first, slot = first % size; m <= last; ++m, ++from) {
        ring[slot] += sign * *from;
        if (++slot == size) slot = 0;
    }
    line.ring_end = std::max(line.ring_end, last);
    long start = last + 1;
    line.starts.push_back({start, kind, sign, k.response.at(start * dt_ - time)});
}

double ReadPath::line_value(Line& line, long n) {
    while (!line.starts.empty() && line.starts.front().sample <= n) {
        const TailStart& s = line.starts.front();
        const Kind& k = kinds_[s.kind];
        line.level += s.sign * k.response.final_value;
        line.tail[s.kind] += -s.sign * (k.response.final_value - s.start);
        line.starts.pop_front();
    }
    std::size_t slot = n % line.ring.size();
    double value = line.level + line.ring[slot];
    line.ring[slot] = 0;
    for (int k = line.kind_begin; k < line.kind_end; ++k) {
        value += line.tail[k];
        line.tail[k] *= kinds_[k].decay;
    }
    return value;
}

void ReadPath::step_sample() {
    const long n = n_;
    const double t = n * dt_;

    // edges whose first sample is this one or the next
    while (!orders_.empty() && orders_.front().time < t + dt_) {
        EdgeOrder e = orders_.front();
        orders_.pop_front();
        if (e.line == 10) {
            int kind = e.kind == 0 ? true_rise : true_fall;
            add(strobe_true_, kind, e.time, 1, n);
            add(strobe_true_out_, kind + to_output, e.time, 1, n);
        } else if (e.line == 11) {
            int kind = e.kind == 0 ? comp_rise : e.kind == 1 ? comp_fall : comp_release;
            add(strobe_comp_, kind, e.time, 1, n);
            add(strobe_comp_out_, kind + to_output, e.time, 1, n);
        } else {
            double sign = e.kind == 0 ? 1 : -1;
            int dq = e.line - 1;
            if (dq >= 0 && dq < dq_count) add(dq_lines_[dq], e.kind == 0 ? dq_rise : dq_fall, e.time, 1, n);
            if (dq + 1 < dq_count) add(dq_lines_[dq + 1], left_crosstalk, e.time, sign, n);
            if (dq - 1 >= 0) add(dq_lines_[dq - 1], right_crosstalk, e.time, sign, n);
        }
    }

    // DQ outputs with the AF loop
    for (int i = 0; i < dq_count; ++i) {
        double linear = line_value(dq_lines_[i], n) + p_.ctle.gain * (p_.low_level - p_.vref_volts[vref_code_[i]]) +
                        p_.ctle.output_offset;
        double offset = offset_base_[i];
        auto& steps = steps_[i];
        for (std::size_t k = 0; k < steps.size();) {
            double x = (t - steps[k].middle) / step_width_;
            if (x > 4) {
                offset_base_[i] += steps[k].size;
                offset += steps[k].size;
                steps.erase(steps.begin() + k);
                continue;
            }
            offset += steps[k].size * 0.5 * std::erfc(-x);
            ++k;
        }
        double out = linear + offset;
        if (afen_ && n > 0 && ((!y_[i] && out > 0) || (y_[i] && out < 0))) {
            double cross = t - dt_ * out / (out - previous_[i]);
            y_[i] = !y_[i];
            double size = dfe_size();
            double delay = y_[i] ? p_.feedback_rise[fd_code_[i]] : p_.feedback_fall[fd_code_[i]];
            steps.push_back({cross + delay, y_[i] ? -2 * size : 2 * size});
        } else if (!afen_) {
            y_[i] = out > 0;
        }
        previous_[i] = out;
        recent_[i].push_back(out);
        if (keep_history_) history_[i].push_back(out);
    }
    if (static_cast<long>(recent_[0].size()) > 4 * samples_per_ui) {
        for (auto& r : recent_) r.pop_front();
        ++recent_start_;
    }

    // Strobe receiver: the CTLE output against the hold offset taken to the output, timed
    // from the pad's zero crossing. The strobe code's offset can exceed the strobe's swing at
    // the pad, so the decision must see the peaking.
    double s = line_value(strobe_true_, n) - line_value(strobe_comp_, n);
    double out = line_value(strobe_true_out_, n) - line_value(strobe_comp_out_, n);
    strobe_recent_.push_back(s);
    if (strobe_recent_.size() > 2 * samples_per_ui) strobe_recent_.pop_front();
    double threshold = p_.ctle.gain * std::abs(p_.vos_hold[dqs_vs_]);
    if (!strobe_held_ && t > dqs_release_) {
        bool up = !strobe_y_ && out > threshold, down = strobe_y_ && out < -threshold;
        if (up || down) {
            strobe_y_ = up;
            strobe_edge(zero_crossing(up), up);
        }
    }
    ++n_;
}

// Walks back from the present sample to where the strobe left zero. An idle a few mV off
// zero, which a tail can leave, ends the walk at that sample instead. An idle further off
// zero, which a short gap between bursts leaves at ff, gives no such sample, and the edge is
// then timed from where it left its own idle level, the lowest in the last two UI.
double ReadPath::zero_crossing(bool rising) const {
    const double idle = 0.05 * std::abs(p_.vos_hold[dqs_vs_]);
    long last = static_cast<long>(strobe_recent_.size()) - 1;
    auto value = [&](long k) { return rising ? strobe_recent_[k] : -strobe_recent_[k]; };
    for (long k = last; k > 0; --k) {
        double now = value(k), before = value(k - 1);
        double t = (n_ - (last - k)) * dt_;
        if (before <= 0) return t - dt_ * now / (now - before);
        if (before <= idle) return t - dt_;
    }
    double lowest = value(0);
    for (long k = 1; k <= last; ++k) lowest = std::min(lowest, value(k));
    for (long k = last; k > 0; --k)
        if (value(k - 1) <= lowest + idle) return (n_ - (last - k)) * dt_ - dt_;
    throw std::runtime_error("readpath: a strobe edge at " + std::to_string(n_ * dt_ * 1e9) + " ns (" +
                             (rising ? "rising" : "falling") + ") without a crossing in the last two UI");
}

void ReadPath::strobe_edge(double time, bool rising) {
    if (keep_history_) strobe_history_.push_back({time, rising});
    for (int i = 0; i < dq_count; ++i) {
        double clock = time + (rising ? p_.strobe_rise[dqs_code_[i]] : p_.strobe_fall[dqs_code_[i]]);
        auto& queue = pending_[i];
        auto where = std::upper_bound(queue.begin(), queue.end(), clock,
                                      [](double c, const PendingStrike& s) { return c < s.clock; });
        queue.insert(where, {clock, rising});
    }
}

double ReadPath::output_at(int dq, double time) const {
    double position = time / dt_ - recent_start_;
    long k = static_cast<long>(std::floor(position));
    const auto& r = recent_[dq];
    if (k < 0 || k + 1 >= static_cast<long>(r.size()))
        throw std::runtime_error("readpath: a sample at " + std::to_string(time * 1e9) + " ns outside the kept output, " +
                                 std::to_string(recent_start_ * dt_ * 1e9) + " ns on");
    return r[k] + (r[k + 1] - r[k]) * (position - k);
}

void ReadPath::strike(int dq, const PendingStrike& s, std::vector<PinEvent>* sink) {
    // the sampler's decision: the output averaged over its aperture, against its offset
    double centre = s.clock + p_.aperture_middle, half = aperture_window_ / 2;
    const int points = 5;
    double sum = 0;
    for (int k = 0; k < points; ++k) sum += output_at(dq, centre - half + (k + 0.5) * 2 * half / points);
    double value = sum / points - p_.sampler_offset;
    bool decision = value > 0;
    if (keep_history_) strikes_[dq].push_back({s.clock, s.rise, decision, value});

    // deser4: the bit taken at an edge is the decision of the edge before. The shift stages
    // take it on every edge, the counter and the word register only once rstb is released.
    Deser& d = deser_[dq][s.rise ? 0 : 1];
    d.word = (d.word >> 1) | (d.last ? 8u : 0u);
    if (d.count >= 0 && s.clock > rx_release_) {
        int phase = static_cast<int>(d.count % 4);
        PinEvent::Pin clock_pin = s.rise ? PinEvent::rwclk : PinEvent::fwclk;
        if (phase == 1) {
            sink->push_back({s.clock, dq, clock_pin, 1});
            d.wclk = true;
        }
        if (phase == 3) {
            d.wclk = false;
            sink->push_back({s.clock, dq, clock_pin, 0});
            sink->push_back({s.clock, dq, s.rise ? PinEvent::rq : PinEvent::fq, d.word});
        }
        bool counter = phase == 0 || phase == 1;
        if (counter != d.phase) {
            d.phase = counter;
            sink->push_back({s.clock, dq, s.rise ? PinEvent::rphase : PinEvent::fphase, counter ? 1u : 0u});
        }
        ++d.count;
    }
    unsigned stages = ((d.word >> 3) & 1) | ((d.word >> 2) & 1) << 1 | ((d.word >> 1) & 1) << 2;
    if (stages != d.stages) {
        d.stages = stages;
        sink->push_back({s.clock, dq, s.rise ? PinEvent::rp : PinEvent::fp, stages});
    }
    d.last = decision;
}

// Jumps from the present sample towards `limit` while the line is idle: no ring left from an
// edge, no tail yet to start, no offset step or sampler strike pending. The tails are
// exponentials, so they decay over the jump exactly as sample by sample. The jump stops
// 64 samples before the next edge, so the receivers have recent samples when it arrives.
void ReadPath::skip_idle(double limit) {
    for (const Line* line : {&strobe_true_, &strobe_comp_, &strobe_true_out_, &strobe_comp_out_})
        if (line->ring_end >= n_ || !line->starts.empty()) return;
    for (int i = 0; i < dq_count; ++i)
        if (dq_lines_[i].ring_end >= n_ || !dq_lines_[i].starts.empty() || !steps_[i].empty() || !pending_[i].empty()) return;
    constexpr long guard = 2 * samples_per_ui;
    long target = static_cast<long>(std::floor(limit / dt_));
    if (!orders_.empty()) target = std::min(target, static_cast<long>(std::floor(orders_.front().time / dt_)) - guard);
    if (target - n_ < guard || n_ < next_skip_) return;
    if (!held_idle(n_, target)) {
        next_skip_ = n_ + guard;
        return;
    }

    for (Line* line : {&strobe_true_, &strobe_comp_, &strobe_true_out_, &strobe_comp_out_, &dq_lines_[0], &dq_lines_[1], &dq_lines_[2], &dq_lines_[3],
                       &dq_lines_[4], &dq_lines_[5], &dq_lines_[6], &dq_lines_[7]})
        for (int k = line->kind_begin; k < line->kind_end; ++k) line->tail[k] *= std::pow(kinds_[k].decay, target - n_);
    for (auto& r : recent_) r.clear();
    strobe_recent_.clear();
    recent_start_ = target;
    skipped_ += target - n_;
    n_ = target;
}

// Whether no receiver changes state from sample `from` to `to` of an idle line. Each output
// is a level plus decaying tails; we ask that neither end would toggle the AF loop's y or
// the strobe receiver.
bool ReadPath::held_idle(long from, long to) const {
    auto value = [&](const Line& line, long at) {
        double v = line.level;
        for (int k = line.kind_begin; k < line.kind_end; ++k) v += line.tail[k] * std::pow(kinds_[k].decay, at - from);
        return v;
    };
    for (long at : {from, to}) {
        for (int i = 0; i < dq_count; ++i) {
            double out = value(dq_lines_[i], at) + p_.ctle.gain * (p_.low_level - p_.vref_volts[vref_code_[i]]) +
                         p_.ctle.output_offset + offset_base_[i];
            if (afen_ && ((!y_[i] && out > 0) || (y_[i] && out < 0))) return false;
            if (!afen_ && (out > 0) != y_[i]) return false;
        }
        double s = value(strobe_true_out_, at) - value(strobe_comp_out_, at);
        double threshold = p_.ctle.gain * std::abs(p_.vos_hold[dqs_vs_]);
        if (!strobe_held_ && ((!strobe_y_ && s > threshold) || (strobe_y_ && s < -threshold))) return false;
    }
    return true;
}

void ReadPath::advance(double time, std::vector<PinEvent>* events) {
    double lookahead = p_.aperture_middle + aperture_window_ / 2 + 2 * dt_;
    while (n_ * dt_ <= time + lookahead + dt_) {
        if (!keep_history_) skip_idle(time + lookahead + dt_);
        step_sample();
        double reached = (n_ - 1) * dt_;
        for (int i = 0; i < dq_count; ++i)
            while (!pending_[i].empty() && pending_[i].front().clock + lookahead <= reached) {
                PendingStrike s = pending_[i].front();
                pending_[i].pop_front();
                strike(i, s, &outbox_);
            }
    }
    std::stable_sort(outbox_.begin(), outbox_.end(), [](const PinEvent& a, const PinEvent& b) { return a.time < b.time; });
    auto split = std::partition_point(outbox_.begin(), outbox_.end(), [&](const PinEvent& e) { return e.time <= time; });
    if (events) events->insert(events->end(), outbox_.begin(), split);
    outbox_.erase(outbox_.begin(), split);
}

bool ReadPath::zq_pd_q(int pd, int vref_code) const { return p_.zq_pd_q(pd, vref_code); }
bool ReadPath::zq_pu_q(int pd, int pu, int vref_code) const { return p_.zq_pu_q(pd, pu, vref_code); }

int ReadPath::slot_at(int dq, double instant, int* burst_index) const {
    for (std::size_t b = 0; b < bursts_.size(); ++b) {
        const Burst& burst = bursts_[b];
        double first = burst.preamble + preamble_slots * ui_ + burst.skew[dq + 1] + output_delay_;
        double position = (instant - first) / ui_;
        if (position >= 0 && position < burst.slots) {
            if (burst_index) *burst_index = static_cast<int>(b);
            return static_cast<int>(std::floor(position));
        }
    }
    return -1;
}

}  // namespace orgalow::model
