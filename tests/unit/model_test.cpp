#include <algorithm>
#include <cmath>
#include <complex>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/eye.hpp"
#include "model/readpath.hpp"
#include "model/training.hpp"

using namespace orgalow;
using namespace orgalow::model;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ui = 625e-12;

// an exponential step on the 1 ps grid
Response step(double swing, double tau, double length = 8e-9) {
    Response r;
    r.step = 1e-12;
    r.head.resize(static_cast<std::size_t>(length / r.step));
    for (std::size_t k = 0; k < r.head.size(); ++k) r.head[k] = swing * (1 - std::exp(-(k * r.step) / tau));
    r.final_value = swing;
    return r;
}

// A clean read path: 350 mV steps of 80 ps at the pad, a single-pole CTLE, no crosstalk, a
// strobe path of 1 ns plus 10 ps a code, and linear driver tables for ZQ.
Parameters clean_line() {
    Parameters p;
    p.corner = "test";
    p.low_level = 0;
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

    // two pull-down units of 240 ohm at code 32, 1.5 % a code; two pull-ups of 480 ohm likewise
    for (int i = 0; i <= 44; ++i) p.driver.volts.push_back(0.18 + i * 0.01);
    p.driver.down.assign(64, {});
    p.driver.up.assign(64, {});
    for (int k = 0; k < 64; ++k) {
        double scale = 1 + 0.015 * (k - 32);
        for (double v : p.driver.volts) {
            p.driver.down[k].push_back(v / 120.0 * scale);
            p.driver.up[k].push_back((p.vddq - v) / 240.0 * scale);
        }
        double g = scale / 120.0;
        p.zq_pad_volts[k] = p.vddq / 240.0 / (g + 1 / 240.0);
    }
    return p;
}

// deser4 pin events of `path` from one read at 10 ns, run to 200 ns
std::vector<PinEvent> one_read(ReadPath& path) {
    std::vector<PinEvent> events;
    path.set_rx_reset(false, 1e-9);
    path.set_dqs_reset(false, 1e-9);
    path.advance(10e-9, &events);
    path.read_command(10e-9);
    path.advance(200e-9, &events);
    return events;
}

}  // namespace

// The Johnson counter of a real deser4 clears when rstb falls, which takes wclk low. A burst
// of 11 strobe edges leaves wclk high, so the reset must bring a falling wclk event with it,
// or des8to16 misses the first rising edge of the next read.
CASE(deser_wclk_falls_on_reset) {
    Parameters p = clean_line();
    ReadPath path(p, 1 / ui);
    auto events = one_read(path);
    int high = 0;
    for (int i = 0; i < dq_count; ++i) {
        int last = -1;
        for (const auto& e : events)
            if (e.dq == i && e.pin == PinEvent::rwclk) last = static_cast<int>(e.value);
        high += last == 1;
    }
    check::truth(high == dq_count, "every rise deser4 ends its burst with wclk high");

    std::vector<PinEvent> after;
    path.set_rx_reset(true, 200e-9);
    path.advance(205e-9, &after);
    int falls = 0;
    for (const auto& e : after) falls += e.pin == PinEvent::rwclk && e.value == 0 && e.time == 200e-9;
    check::truth(falls == dq_count, "wclk falls on every DQ when rstb falls, " + std::to_string(falls) + " seen");
}

// After a burst's 11 edges, p0..p2 of each deser4 hold the bits taken at edges 10, 9 and 8,
// which are the sampler's decisions at edges 9, 8 and 7, and (phase, wclk) is (0, 1).
CASE(deser_stages_hold_the_last_bits) {
    Parameters p = clean_line();
    ReadPath path(p, 1 / ui);
    path.keep_history(true);
    auto events = one_read(path);
    for (int i = 0; i < dq_count; ++i)
        for (int side = 0; side < 2; ++side) {
            std::vector<bool> decisions;
            for (const Strike& s : path.strikes(i))
                if (s.rise == (side == 0)) decisions.push_back(s.decision);
            check::truth(decisions.size() == 11, "11 edges at each sampler");
            unsigned want = decisions[9] | decisions[8] << 1 | decisions[7] << 2;
            unsigned stages = 0, phase = 9, wclk = 9;
            for (const auto& e : events) {
                if (e.dq != i) continue;
                if (e.pin == (side == 0 ? PinEvent::rp : PinEvent::fp)) stages = e.value;
                if (e.pin == (side == 0 ? PinEvent::rphase : PinEvent::fphase)) phase = e.value;
                if (e.pin == (side == 0 ? PinEvent::rwclk : PinEvent::fwclk)) wclk = e.value;
            }
            std::string where = "DQ" + std::to_string(i) + (side == 0 ? " rise" : " fall");
            check::truth(stages == want, where + ": p0..p2 " + std::to_string(stages) + ", expected " + std::to_string(want));
            check::truth(phase == 0 && wclk == 1, where + ": phase and wclk after 11 edges");
        }
}

// Jumping over the idle line must give the same decisions at the same instants as stepping
// every sample.
CASE(idle_skip_matches_every_sample) {
    Parameters p = clean_line();
    ReadPath stepped(p, 1 / ui), skipping(p, 1 / ui);
    stepped.keep_history(true);
    std::vector<PinEvent> a, b;
    for (ReadPath* path : {&stepped, &skipping}) {
        auto& events = path == &stepped ? a : b;
        path->set_rx_reset(false, 1e-9);
        path->set_dqs_reset(false, 1e-9);
        for (int r = 0; r < 6; ++r) {
            double t = 10e-9 + r * 170e-9;
            path->advance(t, &events);
            path->read_command(t);
            path->set_vref(0, 10 + 3 * r);
        }
        path->advance(1.2e-6, &events);
    }
    check::truth(skipping.skipped_samples() > skipping.computed_samples(), "most of the idle line is skipped");
    check::truth(stepped.skipped_samples() == 0, "nothing is skipped while the history is kept");
    check::truth(a.size() == b.size() && a.size() > 6 * 8 * 8, "the same number of pin events");
    for (std::size_t k = 0; k < a.size(); ++k) {
        check::near(a[k].time, b[k].time, 1e-15, "event " + std::to_string(k) + " time");
        check::truth(a[k].dq == b[k].dq && a[k].pin == b[k].pin && a[k].value == b[k].value,
                     "event " + std::to_string(k) + " pin and value");
    }
}

// A short gap between bursts can leave the strobe pair idling further off zero than the
// receiver's idle band, so the next preamble's first edge never crosses zero. That edge must
// still be timed, from where it leaves the idle level, and land where it lands from a true
// zero.
CASE(strobe_edge_from_an_idle_off_zero) {
    Parameters p = clean_line();
    p.strobe_comp_release = step(-0.362, 80e-12);  // DQS_c lets go 12 mV below zero
    ReadPath path(p, 1 / ui);
    path.keep_history(true);
    path.set_dqs_reset(false, 1e-9);
    for (double t : {10e-9, 40e-9}) {
        path.advance(t);
        path.read_command(t);
    }
    path.advance(100e-9);
    double first[2] = {0, 0};
    for (const auto& e : path.strobe_history()) {
        int burst = e.time < 70e-9 ? 0 : 1;
        if (e.rising && first[burst] == 0) first[burst] = e.time - (burst == 0 ? 50e-9 : 80e-9);
    }
    check::truth(first[0] > 0 && first[1] > 0, "each burst has its first rising edge");
    check::near(first[1], first[0], path.dt(), "first edge after an idle at +12 mV against one from 0 V");
}

// The logic's binary search on the characterised replicas ends on the last pull-down code
// whose pad lies above the reference, and on the last pull-up code whose node lies below it.
CASE(zq_codes_at_the_reference_crossing) {
    Parameters p = clean_line();
    TrainingResult zq = calibrate_zq(p);
    int pd = -1, pu = -1;
    for (int k = 0; k < 64; ++k)
        if (p.zq_pd_q(k, 42)) pd = k;
    for (int k = 0; k < 64; ++k)
        if (!p.zq_pu_q(pd, k, 42)) pu = k;
    check::truth(pd > 0 && pd < 63 && pu > 0 && pu < 63, "the replicas cross the reference inside the codes");
    check::truth(!zq.zq_fail && !zq.zq_timeout, "ZQ ends without a flag");
    check::truth(zq.pd == pd, "pd " + std::to_string(zq.pd) + ", expected " + std::to_string(pd));
    check::truth(zq.pu == pu, "pu " + std::to_string(zq.pu) + ", expected " + std::to_string(pu));
}

// Training on the clean line ends without a flag, and at the trained codes every DQ's rise
// sampler sits within 0.1 UI of the middle of its eye.
CASE(training_centres_a_clean_eye) {
    Parameters p = clean_line();
    ReadPath path(p, 1 / ui);
    Registers registers;
    registers.reads_per_point = 1;
    registers.train_window = 16;
    TrainingResult t = train(path, registers);
    check::truth(t.flags == 0, "no DQ flagged, flags " + std::to_string(t.flags));

    ReadPath run = path;
    run.keep_history(true);
    run.set_rx_reset(false, 1e-9);
    run.set_dqs_reset(false, 1e-9);
    for (int i = 0; i < dq_count; ++i) {
        run.set_dqs_delay(i, t.delay[i]);
        run.set_vref(i, t.vref[i]);
        run.set_fd(i, t.fd[i]);
    }
    for (int r = 0; r < 8; ++r) {
        run.advance(10e-9 + r * 40 * ui);
        run.read_command(10e-9 + r * 40 * ui);
    }
    run.advance(10e-9 + 8 * 40 * ui + 60e-9);
    for (int i = 0; i < dq_count; ++i) {
        Waveform wave;
        for (std::size_t k = 0; k < run.output(i).size(); ++k) {
            wave.t.push_back(k * run.dt());
            wave.v.push_back(run.output(i)[k]);
        }
        std::vector<Sample> samples;
        for (const Strike& s : run.strikes(i)) {
            int burst = -1;
            int slot = run.slot_at(i, s.clock + p.aperture_middle, &burst);
            if (slot >= 0 && s.rise) samples.push_back({s.clock + p.aperture_middle, run.bursts()[burst].bits[i + 1][slot]});
        }
        check::truth(samples.size() >= 8 * 7, "DQ" + std::to_string(i) + " compared bits");
        Eye eye = eye_width(wave, samples, ui, 0.010);
        check::truth(eye.open, "DQ" + std::to_string(i) + " samples inside its eye");
        check::near(eye.centre / ui, 0, 0.1, "DQ" + std::to_string(i) + " sampling instant from the eye's middle (UI)");
    }
}

int main(int argc, char** argv) { return check::main(argc, argv); }
