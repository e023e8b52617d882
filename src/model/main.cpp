// Link model and lane benches: characterise the blocks at the corner, train in the logic, take
// the model's figures, and for the lane go on to the whole transistor deck at DQ0's codes.
#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "common/ngspice.hpp"
#include "common/prbs.hpp"
#include "common/skew.hpp"
#include "lane/run.hpp"
#include "measure/bathtub.hpp"
#include "measure/eye.hpp"
#include "model/characterise.hpp"
#include "model/ctle.hpp"
#include "model/readpath.hpp"
#include "model/training.hpp"

namespace fs = std::filesystem;
using namespace orgalow;
using namespace orgalow::model;

namespace {

constexpr double ps = 1e-12;
constexpr double eye_margin = 0.010;
constexpr double noise_input = 3e-3, noise_band = 2e9, jitter = 3e-12, target_rate = 1e-12;
constexpr double rate_main = 1.6e9, rate_fast = 1.866e9;
constexpr double first_read = 10e-9;
constexpr int read_spacing_ui = 40;

struct Settings {
    std::string corner = "tt", root = ".", work;
    int reads = 32;
    bool judge_only = false, af_check = false;
    bool lane = false, keep = false;
};

struct Codes8 {
    std::array<int, dq_count> dqs{}, vref{}, fd{};
};

struct Run {
    ReadPath path;
    double stop;
};

// The figure traffic: `reads` BL16 reads, one every 40 UI, from the PRBS7 of each DQ.
Run traffic(const ReadPath& base, bool afen, const Codes8& codes, int reads) {
    Run run{base, 0};
    run.path.keep_history(true);
    for (int i = 0; i < dq_count; ++i) {
        run.path.set_dqs_delay(i, codes.dqs[i]);
        run.path.set_vref(i, codes.vref[i]);
        run.path.set_fd(i, codes.fd[i]);
    }
    run.path.set_afen(afen);
    double spacing = read_spacing_ui * base.ui();
    for (int r = 0; r < reads; ++r) {
        run.path.advance(r * spacing);
        run.path.read_command(r * spacing);
    }
    run.stop = reads * spacing + 60e-9;
    run.path.advance(run.stop);
    return run;
}

// The sampler's view: the output averaged over its aperture, less its offset.
double decision_value(const ReadPath& path, int dq, double instant) {
    const auto& out = path.output(dq);
    double half = path.aperture_window() / 2, sum = 0;
    for (int k = 0; k < 5; ++k) {
        double t = instant - half + (k + 0.5) * 2 * half / 5, x = t / path.dt();
        long j = static_cast<long>(std::floor(x));
        if (j < 0 || j + 1 >= static_cast<long>(out.size())) throw std::runtime_error("decision outside the run");
        sum += out[j] + (out[j + 1] - out[j]) * (x - j);
    }
    return sum / 5 - path.parameters().sampler_offset;
}

Waveform output_wave(const ReadPath& path, int dq, bool sampler_view) {
    Waveform w;
    const auto& out = path.output(dq);
    double mid = path.parameters().aperture_middle;
    for (std::size_t k = 0; k < out.size(); ++k) {
        double t = k * path.dt();
        if (!sampler_view) {
            w.t.push_back(t);
            w.v.push_back(out[k]);
        } else if (t > path.aperture_window() && t + mid + path.aperture_window() < (out.size() - 2) * path.dt()) {
            w.t.push_back(t);
            w.v.push_back(decision_value(path, dq, t + mid));
        }
    }
    return w;
}

// Compared bits of one DQ: each clock edge at its sampler with the data slot that the timing
// plan puts under it, inside [first, last) of every burst.
std::vector<Sample> compared(const ReadPath& path, int dq, int first, int last) {
    std::vector<Sample> list;
    for (const Strike& s : path.strikes(dq)) {
        int burst = -1;
        int slot = path.slot_at(dq, s.clock + path.parameters().aperture_middle, &burst);
        if (slot < first || slot >= last) continue;
        list.push_back({s.clock, static_cast<bool>(path.bursts()[burst].bits[dq + 1][slot])});
    }
    return list;
}

// Widest passing run of DQS delay codes, and its centre, for each DQ and Vref code, at each
// DQ's own fd code. It is printed for comparison with training and chooses nothing.
struct Scan {
    std::array<std::array<int, 64>, dq_count> width{}, centre{};
};

Scan margin_scan(const ReadPath& base, bool afen, const Codes8& trained, int reads) {
    const Parameters& p = base.parameters();
    Scan scan;
    for (int vref = 0; vref < 64; ++vref) {
        Codes8 codes = trained;
        codes.vref.fill(vref);
        Run run = traffic(base, afen, codes, reads);
        const auto& edges = run.path.strobe_history();
        for (int dq = 0; dq < dq_count; ++dq) {
            std::array<bool, 128> pass{};
            for (int code = 0; code < 128; ++code) {
                int count = 0;
                bool good = true;
                for (const auto& e : edges) {
                    double instant = e.time + (e.rising ? p.strobe_rise[code] : p.strobe_fall[code]) + p.aperture_middle;
                    int burst = -1;
                    int slot = run.path.slot_at(dq, instant, &burst);
                    if (slot < 0) continue;
                    bool bit = run.path.bursts()[burst].bits[dq + 1][slot];
                    double value = decision_value(run.path, dq, instant);
                    ++count;
                    if (bit ? value < eye_margin : value > -eye_margin) {
                        good = false;
                        break;
                    }
                }
                pass[code] = good && count >= 15 * reads;
            }
            int best = 0, centre = -1;
            for (int code = 0; code < 128;) {
                if (!pass[code]) {
                    ++code;
                    continue;
                }
                int end = code;
                while (end + 1 < 128 && pass[end + 1]) ++end;
                if (end - code + 1 > best) best = end - code + 1, centre = (code + end) / 2;
                code = end + 1;
            }
            scan.width[dq][vref] = best;
            scan.centre[dq][vref] = centre;
        }
    }
    return scan;
}

struct Figures {
    std::array<double, dq_count> eye{}, eye_1e12{};
    std::array<Bathtub, dq_count> tubs;
};

Figures figures(const ReadPath& base, bool afen, const Codes8& codes, int reads) {
    Run run = traffic(base, afen, codes, reads);
    const Parameters& p = base.parameters();
    double noise = noise_input * noise_gain(p.ctle, noise_band);
    Figures f;
    for (int dq = 0; dq < dq_count; ++dq) {
        auto samples = compared(run.path, dq, 0, 16);
        if (static_cast<int>(samples.size()) < 15 * reads)
            throw std::runtime_error("figures: DQ" + std::to_string(dq) + " compared only " + std::to_string(samples.size()) + " bits");
        f.eye[dq] = eye_width(output_wave(run.path, dq, false), samples, base.ui(), eye_margin).width / base.ui();
        // the sampler's view at time t is the decision of a clock crossing at t
        f.tubs[dq] = bathtub(output_wave(run.path, dq, true), samples, base.ui(), noise, jitter, target_rate);
        f.eye_1e12[dq] = f.tubs[dq].width / base.ui();
    }
    return f;
}

int worst_dq(const std::array<double, dq_count>& values) {
    return static_cast<int>(std::min_element(values.begin(), values.end()) - values.begin());
}

void print_scan(const Scan& scan, const Codes8& trained, const char* title) {
    std::printf("\nmargin scan, %s, at each DQ's trained fd: widest passing run of DQS delay codes (and its centre) per Vref "
                "code; * marks the trained Vref\n  vref", title);
    for (int dq = 0; dq < dq_count; ++dq) std::printf("       DQ%d", dq);
    std::printf("\n");
    for (int v = 0; v < 64; ++v) {
        bool any = false;
        for (int dq = 0; dq < dq_count; ++dq) any = any || scan.width[dq][v] > 0;
        if (!any) continue;
        std::printf("  %4d", v);
        for (int dq = 0; dq < dq_count; ++dq)
            if (scan.width[dq][v] > 0) std::printf("  %3d@%3d%c", scan.width[dq][v], scan.centre[dq][v], trained.vref[dq] == v ? '*' : ' ');
            else std::printf("         -");
        std::printf("\n");
    }
}

double training_seconds = 0;

// Training in the logic on the read path. Every DQ's codes are printed with its flag, and a
// flag on DQ0, the lane's DQ, or a ZQ failure stops the bench.
Codes8 trained_codes(const ReadPath& path, const Registers& registers, const char* title, const std::string& trace_file,
                     TrainingResult* result) {
    TrainingResult t = train(path, registers);
    training_seconds += t.seconds;
    std::printf("\ntraining in the logic, %s: ZQ pd %d, pu %d%s; %ld cycles, %ld reads, %.1f CPU s "
                "(%.1f M samples of the line computed, %.1f M skipped while idle)\n",
                title, t.pd, t.pu, t.zq_fail ? " (ZQ flagged)" : "", t.cycles, t.reads, t.seconds,
                t.samples_computed / 1e6, t.samples_skipped / 1e6);
    std::printf("  DQ  fd  dqs_delay  vref  latency  delay_run  vref_run   flag   skew\n");
    Codes8 codes;
    for (int i = 0; i < dq_count; ++i) {
        bool flagged = (t.flags >> i) & 1;
        std::printf("  %d  %3d  %9d  %4d  %7d  %9d  %4d..%-3d  %5s  %+.1f ps\n", i, t.fd[i], t.delay[i], t.vref[i],
                    t.latency[i], t.delay_run[i], t.vref_first[i], t.vref_last[i], flagged ? "yes" : "no",
                    path.skew(i + 1) / ps);
        codes.dqs[i] = t.delay[i];
        codes.vref[i] = t.vref[i];
        codes.fd[i] = t.fd[i];
    }
    if (!trace_file.empty()) {
        std::ofstream chosen(fs::path(trace_file).replace_filename("training_codes.csv"));
        chosen << "# dq dqs_delay vref fd, trained in the logic on the model, " << title << "\n";
        for (int i = 0; i < dq_count; ++i) chosen << i << " " << t.delay[i] << " " << t.vref[i] << " " << t.fd[i] << "\n";
        std::ofstream out(trace_file);
        out << "# step code dq pass, training in the logic on the model, " << title << "\n";
        for (const auto& point : t.trace) {
            if (point.step != 0 && point.step != 1 && point.step != 4) continue;
            for (int i = 0; i < dq_count; ++i)
                out << point.step << " " << (point.step == 1 ? point.vref[i] : point.delay[i]) << " " << i << " "
                    << ((point.pass >> i) & 1) << "\n";
        }
    }
    if (t.zq_fail) throw std::runtime_error(std::string("training, ") + title + ": ZQ ended with its fail flag");
    if (t.flags & 1) throw std::runtime_error(std::string("training, ") + title + ": DQ0 flagged");
    if (result) *result = std::move(t);
    return codes;
}

// The AF loop against the transistors: DQ0's receiver on 127 bits of its PRBS7 through the
// line, afen low and high, in ngspice and in the model at the same codes.
void af_check(const Setup& setup, const ReadPath& base, int vref, int fd) {
    const Parameters& p = base.parameters();
    const double first_edge = 4e-9, ui = base.ui();
    std::vector<bool> bits(8, false), stream = prbs7(read_seeds[1], 127);
    bits.insert(bits.end(), stream.begin(), stream.end());
    AfCheckRun deck = run_af_check(setup, p, bits, first_edge, ui, p.vref_volts[vref], fd, p.dq_vs);

    Waveform model[2];
    for (int on = 0; on < 2; ++on) {
        ReadPath path = base;
        path.keep_history(true);
        path.set_vref(0, vref);
        path.set_fd(0, fd);
        path.set_afen(on == 1);
        Burst burst;
        burst.preamble = first_edge - 4 * ui;
        burst.slots = static_cast<int>(bits.size());
        for (int line = 0; line < dq_count + 2; ++line) burst.bits[line].assign(bits.size(), false);
        burst.bits[1] = bits;
        path.burst(burst);
        double stop = first_edge + bits.size() * ui + 5e-9;
        path.advance(stop);
        model[on] = output_wave(path, 0, false);
    }

    // bit k's instant by the timing plan, the first 16 bits left out
    std::vector<Sample> samples;
    for (std::size_t k = 16; k + 2 < bits.size(); ++k)
        samples.push_back({first_edge + k * ui + base.output_delay() + ui / 2, static_cast<bool>(bits[k])});
    double from = samples.front().time - ui, to = samples.back().time + ui;
    auto compare = [&](const Waveform& a, const Waveform& b, double* rms, double* peak) {
        double sum = 0;
        int count = 0;
        *peak = 0;
        for (double t = from; t <= to; t += 5e-12) {
            double d = a.at(t) - b.at(t);
            sum += d * d;
            ++count;
            *peak = std::max(*peak, std::abs(d));
        }
        *rms = std::sqrt(sum / count);
    };
    Waveform deck_offset, model_offset;
    for (double t = from; t <= to; t += 5e-12) {
        deck_offset.t.push_back(t);
        deck_offset.v.push_back(deck.on.at(t) - deck.off.at(t));
        model_offset.t.push_back(t);
        model_offset.v.push_back(model[1].at(t) - model[0].at(t));
    }
    double rms_off, peak_off, rms_on, peak_on, rms_offset, peak_offset;
    compare(deck.off, model[0], &rms_off, &peak_off);
    compare(deck.on, model[1], &rms_on, &peak_on);
    compare(deck_offset, model_offset, &rms_offset, &peak_offset);
    auto y_edges = crossings(deck.y_on, p.vdd / 2, Edge::both, from, to);

    std::printf("\nAF check at %s: DQ0's receiver on %zu bits of PRBS7 through the line, Vref code %d, fd %d, vs %d; "
                "af_check.sp took %.1f CPU s; %zu bits judged\n",
                p.corner.c_str(), bits.size(), vref, fd, p.dq_vs, deck.seconds, samples.size());
    std::printf("  output, model less transistors: afen low %.1f mV rms (%.1f peak), afen high %.1f mV rms (%.1f peak)\n",
                rms_off * 1e3, peak_off * 1e3, rms_on * 1e3, peak_on * 1e3);
    std::printf("  offset (afen high less low): model less transistors %.1f mV rms (%.1f peak); transistor y edges %zu\n",
                rms_offset * 1e3, peak_offset * 1e3, y_edges.size());
    std::printf("  eye width at 10 mV (UI)      afen low   afen high   widening\n");
    double widths[2][2];
    for (int source = 0; source < 2; ++source)
        for (int on = 0; on < 2; ++on) {
            const Waveform& w = source == 0 ? (on ? deck.on : deck.off) : model[on];
            widths[source][on] = eye_width(w, samples, ui, eye_margin).width / ui;
        }
    std::printf("    transistors                %.4f     %.4f    %+.4f\n", widths[0][0], widths[0][1],
                widths[0][1] - widths[0][0]);
    std::printf("    model                      %.4f     %.4f    %+.4f\n", widths[1][0], widths[1][1],
                widths[1][1] - widths[1][0]);
    std::ofstream csv(setup.work + "/af_check.csv");
    csv << "# time_ns deck_off deck_on model_off model_on (V, outp - outn)\n";
    for (double t = from; t <= to; t += 5e-12)
        csv << t * 1e9 << " " << deck.off.at(t) << " " << deck.on.at(t) << " " << model[0].at(t) << " " << model[1].at(t) << "\n";
}

// First crossing of `level` by a response, on its fine grid
double response_crossing(const Response& response, double level) {
    for (std::size_t k = 1; k < response.head.size(); ++k) {
        double a = response.head[k - 1] - level, b = response.head[k] - level;
        if ((a < 0) != (b < 0)) return (k - 1 + a / (a - b)) * response.step;
    }
    throw std::runtime_error("a response that never crosses its Vref level");
}

// The lag of the fall sampler's clock behind DQ at the sampler input, less the DRAM's skew,
// measured as the lane measures it: the strobe path from the pad's falling edge to clkb at the
// DQS delay code, less the DQ path from the pad's crossing of Vref to the CTLE output's zero
// crossing, rise and fall averaged. The AF offset is left out.
double strobe_lag(const Parameters& p, int dqs_code, int vref_code, double skew) {
    Response rise = filter(p.dq_rise, p.ctle, 30e-9), fall = filter(p.dq_fall, p.ctle, 30e-9);
    double swing = p.dq_rise.final_value, level = p.vref_volts[vref_code] - p.low_level;
    double output_level = p.ctle.gain * level - p.ctle.output_offset;
    double rise_path = response_crossing(rise, output_level) - response_crossing(p.dq_rise, level);
    double fall_path = response_crossing(fall, output_level - rise.final_value) - response_crossing(p.dq_fall, level - swing);
    return p.strobe_fall[dqs_code] - (rise_path + fall_path) / 2 - skew;
}

// DQ0 alone with the lane's read burst and neighbours, at the lane's codes and skew
Eye lane_replica(const ReadPath& base, const Codes& codes, double skew) {
    LaneReadTraffic traffic = lane_read_traffic();
    int bits = static_cast<int>(traffic.read.size());
    ReadPath replica = base;
    replica.keep_history(true);
    replica.set_dqs_delay(0, codes.dqs_delay);
    replica.set_vref(0, codes.vref);
    replica.set_fd(0, codes.fd);
    replica.set_dq_vs(codes.dq_vs);
    replica.set_dqs_vs(codes.dqs_vs);
    replica.set_afen(codes.afen == 1);
    replica.set_skew(lane_dq + 1, skew);

    Burst burst;
    burst.preamble = first_read;
    burst.slots = bits;
    for (int line = 0; line < dq_count + 2; ++line) burst.bits[line].assign(bits, false);
    burst.bits[lane_dq + 1] = traffic.read;
    burst.bits[lane_dq] = traffic.left;
    burst.bits[lane_dq + 2] = traffic.right;
    burst.skew[lane_dq + 1] = skew;
    replica.burst(burst);
    replica.advance(first_read + (bits + 10) * base.ui() + 20e-9);
    // the bits that the lane compares: the middle of each of its read decks
    std::vector<Sample> samples;
    for (int from = 0; from < bits; from += traffic.deck_bits) {
        auto deck = compared(replica, lane_dq, from + traffic.guard, from + traffic.deck_bits - traffic.guard);
        samples.insert(samples.end(), deck.begin(), deck.end());
    }
    return eye_width(output_wave(replica, lane_dq, false), samples, base.ui(), eye_margin);
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

class Stopwatch {
public:
    double seconds() const { return std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count(); }

private:
    std::chrono::steady_clock::time_point start_ = std::chrono::steady_clock::now();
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
        else if (arg == "--reads") s.reads = std::stoi(value());
        else if (arg == "--lane") s.lane = true;
        else if (arg == "--keep") s.keep = true;
        else if (arg == "--judge-only") s.judge_only = true;
        else if (arg == "--af-check") s.af_check = true;
        else throw std::runtime_error("unknown argument " + arg);
    }
    if (s.reads < 8 || s.reads > 1000) throw std::runtime_error("--reads must lie between 8 and 1000");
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
        if (!header || !netlist) throw std::runtime_error("the model takes its models and cells from signoff (make model)");
        std::string work = !settings.work.empty() ? settings.work : dir ? std::string(dir) : "build/model/" + settings.corner;
        fs::create_directories(work);

        // The lane deck keeps the project's own init, as the lane has always run under it.
        // Our decks get one without ngbehavior=hsa, which made the driver sweep six times slower
        // at tt for the same numbers.
        const char* project_init = std::getenv("SPICE_USERINIT_DIR");
        std::string lane_init = project_init ? project_init : fs::absolute(fs::path(settings.root) / "spice").string();
        fs::create_directories(work + "/spiceinit");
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

        // characterisation, with ZQ in the logic on the driver and Vref tables; the channel is
        // then run at its codes
        Stopwatch characterisation_clock;
        DramLegs legs = characterise_dram_legs(setup);
        setup.dram_pd_legs = legs.down;
        setup.dram_pu_legs = legs.up;
        std::printf("DRAM side at %s: %d pull-down legs (%.2f for 48 ohm at VDDQ/6), %d pull-up legs (%.2f for VDDQ/3 "
                    "into 48 ohm)\n",
                    settings.corner.c_str(), legs.down, legs.down_exact, legs.up, legs.up_exact);
        auto zq = [](const Parameters& tables) {
            TrainingResult z = calibrate_zq(tables);
            std::printf("ZQ in the logic at %s: pd %d (%.1f ohm down), pu %d (%.1f ohm up), %ld cycles%s\n",
                        tables.corner.c_str(), z.pd, tables.pd_ohm[z.pd], z.pu, tables.pu_ohm[z.pu], z.cycles,
                        z.zq_fail ? ", flagged" : "");
            std::fflush(stdout);
            if (z.zq_fail) throw std::runtime_error("ZQ in the logic ended with its fail flag");
            return std::make_pair(z.pd, z.pu);
        };
        Parameters p = characterise(setup, zq);
        p.seconds += legs.seconds;
        print_parameters(p);
        double characterisation_wall = characterisation_clock.seconds();

        // every DQ's DRAM-side skew from the one shared draw
        ReadPath base(p, rate_main), fast(p, rate_fast);
        for (int i = 0; i < dq_count; ++i) {
            base.set_skew(i + 1, dram_dq_skew(i));
            fast.set_skew(i + 1, dram_dq_skew(i));
        }
        std::printf("\nDRAM-side DQS-to-DQ skew of DQ0 %+.1f ps (mt19937 seed %u); DQ1..DQ7 add package and board skew "
                    "(seed %u); the CTLE output is %.1f ps behind the DRAM edge\n",
                    dram_dq_skew(0) / ps, dram_skew_seed, board_skew_seed, base.output_delay() / ps);
        std::printf("noise %.1f mV rms at the CTLE input, white to 2 GHz, is %.2f mV rms at the sampler input; DQS jitter "
                    "%.1f ps rms\n",
                    noise_input * 1e3, noise_input * noise_gain(p.ctle, noise_band) * 1e3, jitter / ps);

        // codes from training in the logic, three times
        Stopwatch training_clock;
        Registers registers;
        TrainingResult first;
        Codes8 codes_on = trained_codes(base, registers, "1.6 Gb/s, afen high", work + "/training.csv", &first);
        if (settings.af_check) {
            af_check(setup, base, codes_on.vref[0], codes_on.fd[0]);
            return 0;
        }
        // The AF gain and the 1.866 Gb/s eye are the model bench's rows, so the lane, which
        // takes only DQ0's codes at 1.6 Gb/s, leaves out the two trainings that they need.
        bool model_rows = !settings.lane;
        Codes8 codes_off{}, codes_fast{};
        if (model_rows) {
            Registers afen_low = registers;
            afen_low.afen = false;
            codes_off = trained_codes(base, afen_low, "1.6 Gb/s, afen low", "", nullptr);
            codes_fast = trained_codes(fast, registers, "1.866 Gb/s, afen high", "", nullptr);
        }
        double training_wall = training_clock.seconds();

        // the model's figures
        Stopwatch figures_clock;
        double figures_begin = cpu_seconds();
        Figures f_on = figures(base, true, codes_on, settings.reads);
        Figures f_off, f_fast;
        std::array<double, dq_count> gain{};
        if (model_rows) {
            f_off = figures(base, false, codes_off, settings.reads);
            f_fast = figures(fast, true, codes_fast, settings.reads);
            for (int i = 0; i < dq_count; ++i) gain[i] = f_on.eye_1e12[i] - f_off.eye_1e12[i];
            std::printf("\nper DQ (UI): eye width, 1e-12 eye, 1e-12 eye with afen low, AF widening, 1e-12 eye at 1.866 "
                        "Gb/s; middle of the 1e-12 eye from the clock crossing (ps)\n");
            for (int i = 0; i < dq_count; ++i)
                std::printf("  DQ%d  %.4f  %.4f  %.4f  %+.4f  %.4f  %+.1f\n", i, f_on.eye[i], f_on.eye_1e12[i],
                            f_off.eye_1e12[i], gain[i], f_fast.eye_1e12[i], f_on.tubs[i].centre / ps);
        } else {
            std::printf("\nper DQ (UI): eye width, 1e-12 eye; middle of the 1e-12 eye from the clock crossing (ps)\n");
            for (int i = 0; i < dq_count; ++i)
                std::printf("  DQ%d  %.4f  %.4f  %+.1f\n", i, f_on.eye[i], f_on.eye_1e12[i], f_on.tubs[i].centre / ps);
        }

        // bathtub of DQ0 and of the worst DQ, for the plot
        int w = worst_dq(f_on.eye_1e12);
        std::ofstream csv(work + "/bathtub.csv");
        csv << "# phase_ps rate_dq0 rate_worst (DQ" << w << "), model at " << settings.corner << "\n";
        for (std::size_t k = 0; k < f_on.tubs[0].phase.size(); ++k)
            csv << f_on.tubs[0].phase[k] / ps << " " << std::max(f_on.tubs[0].error_rate[k], 1e-30) << " "
                << std::max(f_on.tubs[w].error_rate[k], 1e-30) << "\n";

        // The lane takes none of the scan, so it leaves it out to save its time.
        if (!settings.lane) print_scan(margin_scan(base, true, codes_on, settings.reads), codes_on, "1.6 Gb/s, afen high");

        // the lane's codes: ZQ and DQ0's trained codes, and the registers as the logic set them
        LaneInputs lane;
        lane.codes.pd = first.pd;
        lane.codes.pu = first.pu;
        lane.codes.dqs_delay = codes_on.dqs[lane_dq];
        lane.codes.vref = codes_on.vref[lane_dq];
        lane.codes.fd = codes_on.fd[lane_dq];
        lane.codes.dq_vs = registers.dq_vs;
        lane.codes.dqs_vs = registers.dqs_vs;
        lane.codes.afen = registers.afen ? 1 : 0;
        lane.setup.dram_pd_legs = legs.down;
        lane.setup.dram_pu_legs = legs.up;
        if (first.pd != p.pd_code || first.pu != p.pu_code)
            throw std::runtime_error("training's ZQ codes differ from those the channel was characterised at");

        // the lane replica and the strobe lag at those codes
        double skew = dram_dq_skew(lane_dq);
        Eye replica = lane_replica(base, lane.codes, skew);
        double lag = strobe_lag(p, lane.codes.dqs_delay, lane.codes.vref, skew);
        if (!(lag >= 0)) throw std::runtime_error("the characterised strobe path is shorter than the DQ path");
        lane.setup.strobe_whole_ui = static_cast<int>(std::floor(lag / base.ui()));
        double figures_cpu = cpu_seconds() - figures_begin, figures_wall = figures_clock.seconds();

        std::printf("\nlane replica: DQ%d at its trained codes (dqs_delay %d, vref %d, fd %d), skew %+.1f ps, %zu bits "
                    "compared; strobe lag at those codes %.3f UI\n",
                    lane_dq, lane.codes.dqs_delay, lane.codes.vref, lane.codes.fd, skew / ps,
                    lane_read_traffic().read.size() - 2 * lane_read_traffic().guard * (lane_read_traffic().read.size() / lane_read_traffic().deck_bits), lag / base.ui());

        for (const auto* values : {&f_on.eye, &f_on.eye_1e12, &f_off.eye_1e12, &f_fast.eye_1e12})
            for (double v : *values)
                if (!std::isfinite(v)) throw std::runtime_error("a figure that is not a number");
        int worst_gain = worst_dq(gain), worst_fast = worst_dq(f_fast.eye_1e12), worst_eye = worst_dq(f_on.eye);
        std::printf("\nfigures from the model at %s; rates are estimates with %.0f mV rms noise at the CTLE input and %.0f ps "
                    "rms DQS jitter; worst of 8 DQ (DQ%d, DQ%d",
                    settings.corner.c_str(), noise_input * 1e3, jitter / ps, worst_eye, w);
        if (model_rows) std::printf(", DQ%d, DQ%d", worst_gain, worst_fast);
        std::printf("), DQ0 beside it\n");

        // The lane bench prints the model bench's figures under other names, because its own
        // eye_width_ui is the lane's.
        const char* prefix = settings.lane ? "model_bench_" : "";
        auto figure = [&](const char* name, double value) { std::printf("%s%s = %.4f\n", prefix, name, value); };
        figure("eye_width_ui", f_on.eye[worst_eye]);
        figure("eye_width_dq0_ui", f_on.eye[0]);
        figure("eye_1e12_ui", f_on.eye_1e12[w]);
        figure("eye_1e12_dq0_ui", f_on.eye_1e12[0]);
        if (model_rows) {
            figure("af_gain_ui", gain[worst_gain]);
            figure("af_gain_dq0_ui", gain[0]);
            figure("eye_1e12_1866_ui", f_fast.eye_1e12[worst_fast]);
            figure("eye_1e12_1866_dq0_ui", f_fast.eye_1e12[0]);
        }
        if (!settings.lane) {
            figure("replica_eye_width_ui", replica.width / base.ui());
            figure("replica_left_margin_ui", replica.left_margin / base.ui());
            figure("replica_right_margin_ui", replica.right_margin / base.ui());
            std::printf("replica_strobe_lag_ui = %.3f\n", lag / base.ui());
        }
        std::printf("characterisation_cpu_s = %.1f\n", p.seconds);
        std::printf("training_cpu_s = %.1f\n", training_seconds);
        std::printf("model_figures_cpu_s = %.1f\n", figures_cpu);
        std::fflush(stdout);
        if (!settings.lane) return 0;

        // the lane on transistors at the same codes and skew
        LaneSettings run;
        run.corner = settings.corner;
        run.root = settings.root;
        run.work = setup.work + "/lane";
        run.header = setup.header;
        run.netlist = setup.netlist;
        run.shared = setup.shared;
        run.keep = settings.keep;
        run.judge_only = settings.judge_only;
        fs::create_directories(run.work);
        setenv("SPICE_USERINIT_DIR", lane_init.c_str(), 1);
        std::printf("\n");
        LaneResult result = run_lane(run, lane, skew);
        print_lane(run, lane, skew, result);

        double lane_eye = result.read_eye.width;
        if (!(lane_eye > 0)) throw std::runtime_error("the lane's read eye is shut, so the model's error has no measure");
        std::printf("model at the same codes and skew, on the same read bits (lane replica)\n");
        std::printf("model_eye_width_ui = %.4f\nmodel_left_margin_ui = %.4f\nmodel_right_margin_ui = %.4f\n",
                    replica.width / base.ui(), replica.left_margin / base.ui(), replica.right_margin / base.ui());
        std::printf("model_strobe_lag_ui = %.3f\n", lag / base.ui());
        std::printf("model_eye_error_pct = %.2f\n", 100 * std::abs(replica.width - lane_eye) / lane_eye);
        std::printf("time on the clock: characterisation %.0f s, training %.0f s, model figures %.0f s, lane %.0f s\n",
                    characterisation_wall, training_wall, figures_wall, result.wall_seconds);
        std::fflush(stdout);
        if (!result.lag_agrees(lane.setup.strobe_whole_ui)) {
            std::cerr << "lane: the strobe lag on the lane's waveforms does not lie in the whole UI that the model's "
                         "characterisation gave (strobe_whole_ui "
                      << lane.setup.strobe_whole_ui << ")\n";
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "model: " << error.what() << "\n";
        return 1;
    }
}
