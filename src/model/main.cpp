// Link model bench: characterise the blocks at the corner, then run the read path of eight DQ.
#include <algorithm>
#include <array>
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
#include "lane/codes.hpp"
#include "common/prbs.hpp"
#include "measure/bathtub.hpp"
#include "measure/eye.hpp"
#include "model/characterise.hpp"
#include "model/ctle.hpp"
#include "model/readpath.hpp"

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
    std::string corner = "tt", root = ".", work, codes, lane_codes = "benches/lane-codes.txt";
    int reads = 32;
    double replica_skew = 0;
    bool judge_only = false;
};

struct Codes8 {
    std::array<int, dq_count> dqs{}, vref{}, fd{};
};

struct Run {
    ReadPath path;
    double stop;
};

int fd_nearest_one_ui(const Parameters& p, double ui) {
    int best = 0;
    for (int k = 1; k < 32; ++k) {
        double d = (p.feedback_rise[k] + p.feedback_fall[k]) / 2, e = (p.feedback_rise[best] + p.feedback_fall[best]) / 2;
        if (std::abs(d - ui) < std::abs(e - ui)) best = k;
    }
    return best;
}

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

struct Scan {
    // widest passing run of DQS codes, and its centre, for each DQ and Vref code
    std::array<std::array<int, 64>, dq_count> width{}, centre{};
    Codes8 chosen;
};

Scan margin_scan(const ReadPath& base, bool afen, int reads) {
    const Parameters& p = base.parameters();
    Scan scan;
    int fd = fd_nearest_one_ui(p, base.ui());
    for (int vref = 0; vref < 64; ++vref) {
        Codes8 codes;
        codes.vref.fill(vref);
        codes.fd.fill(fd);
        codes.dqs.fill(0);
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
    for (int dq = 0; dq < dq_count; ++dq) {
        int widest = 0;
        for (int v = 0; v < 64; ++v) widest = std::max(widest, scan.width[dq][v]);
        if (widest == 0) throw std::runtime_error("margin scan: DQ" + std::to_string(dq) + " passes at no code");
        std::vector<int> ties;
        for (int v = 0; v < 64; ++v)
            if (scan.width[dq][v] == widest) ties.push_back(v);
        int vref = ties[ties.size() / 2];
        scan.chosen.vref[dq] = vref;
        scan.chosen.dqs[dq] = scan.centre[dq][vref];
        scan.chosen.fd[dq] = fd;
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
        std::vector<Sample> at_aperture;
        for (const auto& s : samples) at_aperture.push_back({s.time + p.aperture_middle, s.bit});
        f.tubs[dq] = bathtub(output_wave(run.path, dq, true), at_aperture, base.ui(), noise, jitter, target_rate);
        f.eye_1e12[dq] = f.tubs[dq].width / base.ui();
    }
    return f;
}

int worst_dq(const std::array<double, dq_count>& values) {
    return static_cast<int>(std::min_element(values.begin(), values.end()) - values.begin());
}

void print_codes(const char* title, const Codes8& c, const ReadPath& base) {
    std::printf("%s\n  DQ  dqs_delay  vref  fd\n", title);
    for (int i = 0; i < dq_count; ++i)
        std::printf("  %d  %9d  %4d  %2d   (skew %+.1f ps)\n", i, c.dqs[i], c.vref[i], c.fd[i], base.skew(i + 1) / ps);
}

void print_scan(const Scan& scan, const char* title) {
    std::printf("margin scan, %s: widest passing run of DQS delay codes (and its centre) per Vref code\n  vref", title);
    for (int dq = 0; dq < dq_count; ++dq) std::printf("      DQ%d", dq);
    std::printf("\n");
    for (int v = 0; v < 64; ++v) {
        bool any = false;
        for (int dq = 0; dq < dq_count; ++dq) any = any || scan.width[dq][v] > 0;
        if (!any) continue;
        std::printf("  %4d", v);
        for (int dq = 0; dq < dq_count; ++dq)
            if (scan.width[dq][v] > 0) std::printf("  %3d@%3d", scan.width[dq][v], scan.centre[dq][v]);
            else std::printf("        -");
        std::printf("\n");
    }
}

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
        else if (arg == "--codes") s.codes = value();
        else if (arg == "--lane-codes") s.lane_codes = value();
        else if (arg == "--reads") s.reads = std::stoi(value());
        else if (arg == "--replica-skew-ps") s.replica_skew = std::stod(value()) * ps;
        else if (arg == "--judge-only") s.judge_only = true;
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
        // Our decks get an init of their own without ngbehavior=hsa, which made the driver
        // sweep six times slower at tt for the same numbers.
        fs::create_directories(work + "/spiceinit");
        write_text(work + "/spiceinit/.spiceinit", "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n");
        setenv("SPICE_USERINIT_DIR", fs::absolute(work + "/spiceinit").c_str(), 1);

        LaneInputs lane = read_lane_inputs(settings.root + "/" + settings.lane_codes, settings.corner);
        Setup setup;
        setup.corner = settings.corner;
        setup.root = settings.root;
        setup.work = fs::absolute(work).string();
        setup.header = header;
        setup.netlist = netlist;
        setup.dram_pd_legs = lane.setup.dram_pd_legs;
        setup.dram_pu_legs = lane.setup.dram_pu_legs;
        setup.pd_code = lane.codes.pd;
        setup.pu_code = lane.codes.pu;
        setup.judge_only = settings.judge_only;
        Parameters p = characterise(setup);
        print_parameters(p);

        ReadPath base(p, rate_main), fast(p, rate_fast);
        auto skews = dram_skews();
        std::printf("\nDRAM-side DQS-to-DQ skew of DQ0 %+.1f ps (mt19937 seed %u); DQ1..DQ7 add package and board skew "
                    "(seed %u); the CTLE output is %.1f ps behind the DRAM edge\n",
                    skews[0] / ps, skew_seed, board_seed, base.output_delay() / ps);
        std::printf("noise %.1f mV rms at the CTLE input, white to 2 GHz, is %.2f mV rms at the sampler input; DQS jitter "
                    "%.1f ps rms\n",
                    noise_input * 1e3, noise_input * noise_gain(p.ctle, noise_band) * 1e3, jitter / ps);

        // codes: from the command line, or the margin scan of each configuration
        Scan on = margin_scan(base, true, settings.reads);
        Scan off = margin_scan(base, false, settings.reads);
        Scan quick = margin_scan(fast, true, settings.reads);
        Codes8 codes_on = on.chosen, codes_off = off.chosen, codes_fast = quick.chosen;
        if (!settings.codes.empty()) {
            Codes given = read_lane_inputs(settings.root + "/" + settings.codes, settings.corner).codes;
            for (Codes8* c : {&codes_on, &codes_off, &codes_fast}) {
                c->dqs.fill(given.dqs_delay);
                c->vref.fill(given.vref);
                c->fd.fill(given.fd);
            }
        }
        print_scan(on, "1.6 Gb/s, afen high");
        print_codes("codes, 1.6 Gb/s, afen high", codes_on, base);
        print_codes("codes, 1.6 Gb/s, afen low", codes_off, base);
        print_codes("codes, 1.866 Gb/s, afen high", codes_fast, fast);

        Figures f_on = figures(base, true, codes_on, settings.reads);
        Figures f_off = figures(base, false, codes_off, settings.reads);
        Figures f_fast = figures(fast, true, codes_fast, settings.reads);
        std::array<double, dq_count> gain{};
        for (int i = 0; i < dq_count; ++i) gain[i] = f_on.eye_1e12[i] - f_off.eye_1e12[i];

        std::printf("\nper DQ (UI): eye width, 1e-12 eye, 1e-12 eye with afen low, AF widening, 1e-12 eye at 1.866 Gb/s\n");
        for (int i = 0; i < dq_count; ++i)
            std::printf("  DQ%d  %.4f  %.4f  %.4f  %+.4f  %.4f\n", i, f_on.eye[i], f_on.eye_1e12[i], f_off.eye_1e12[i],
                        gain[i], f_fast.eye_1e12[i]);

        // bathtub of DQ0 and of the worst DQ, for the plot
        int w = worst_dq(f_on.eye_1e12);
        std::ofstream csv(work + "/bathtub.csv");
        csv << "# phase_ps rate_dq0 rate_worst (DQ" << w << "), model at " << settings.corner << "\n";
        for (std::size_t k = 0; k < f_on.tubs[0].phase.size(); ++k)
            csv << f_on.tubs[0].phase[k] / ps << " " << std::max(f_on.tubs[0].error_rate[k], 1e-30) << " "
                << std::max(f_on.tubs[w].error_rate[k], 1e-30) << "\n";

        // lane replica: DQ0 with the lane's read and aggressors at the lane's codes
        ReadPath replica = base;
        replica.keep_history(true);
        replica.set_dqs_delay(0, lane.codes.dqs_delay);
        replica.set_vref(0, lane.codes.vref);
        replica.set_fd(0, lane.codes.fd);
        replica.set_dq_vs(lane.codes.dq_vs);
        replica.set_dqs_vs(lane.codes.dqs_vs);
        replica.set_afen(lane.codes.afen == 1);
        Burst lane_burst;
        lane_burst.preamble = first_read;
        lane_burst.slots = 320;
        auto left = prbs7(0x4b, 176 + 320 + 64), right = prbs7(0x13, 176 + 320 + 64);
        lane_burst.bits[1] = prbs7(0x25, 320);
        for (int line = 0; line < dq_count + 2; ++line)
            if (line != 1) lane_burst.bits[line].assign(320, false);
        for (int j = 0; j < 320; ++j) {
            lane_burst.bits[0][j] = left[176 + j];
            lane_burst.bits[2][j] = right[176 + j];
        }
        lane_burst.skew[1] = settings.replica_skew;
        replica.burst(lane_burst);
        replica.advance(first_read + 330 * base.ui() + 20e-9);
        Eye replica_eye = eye_width(output_wave(replica, 0, false), compared(replica, 0, 16, 304), base.ui(), eye_margin);
        std::printf("\nlane replica: DQ0 at the lane's %s codes, skew %+.1f ps, 288 bits compared\n", settings.corner.c_str(),
                    settings.replica_skew / ps);

        int worst_gain = worst_dq(gain), worst_fast = worst_dq(f_fast.eye_1e12), worst_eye = worst_dq(f_on.eye);
        std::printf("\nfigures from the model at %s; rates are estimates with %.0f mV rms noise at the CTLE input and %.0f ps "
                    "rms DQS jitter; worst of 8 DQ (DQ%d, DQ%d, DQ%d, DQ%d), DQ0 beside it\n",
                    settings.corner.c_str(), noise_input * 1e3, jitter / ps, worst_eye, w, worst_gain, worst_fast);
        std::printf("eye_width_ui = %.4f\neye_width_dq0_ui = %.4f\n", f_on.eye[worst_eye], f_on.eye[0]);
        std::printf("eye_1e12_ui = %.4f\neye_1e12_dq0_ui = %.4f\n", f_on.eye_1e12[w], f_on.eye_1e12[0]);
        std::printf("af_gain_ui = %.4f\naf_gain_dq0_ui = %.4f\n", gain[worst_gain], gain[0]);
        std::printf("eye_1e12_1866_ui = %.4f\neye_1e12_1866_dq0_ui = %.4f\n", f_fast.eye_1e12[worst_fast], f_fast.eye_1e12[0]);
        std::printf("replica_eye_width_ui = %.4f\nreplica_left_margin_ui = %.4f\nreplica_right_margin_ui = %.4f\n",
                    replica_eye.width / base.ui(), replica_eye.left_margin / base.ui(), replica_eye.right_margin / base.ui());
        std::printf("characterisation_cpu_s = %.1f\n", p.seconds);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "model: " << error.what() << "\n";
        return 1;
    }
}
