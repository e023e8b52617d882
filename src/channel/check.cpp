// Loss, pulse response, impedance and crosstalk of the channel subcircuit, measured in ngspice.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/resource.h>
#include <vector>

#include "channel/ladder.hpp"
#include "channel/spectrum.hpp"
#include "common/ngspice.hpp"
#include "measure/waveform.hpp"

namespace fs = std::filesystem;
using namespace orgalow;

namespace {

constexpr double loss_frequency = 800e6;
constexpr double loss_low_db = 5.7, loss_high_db = 6.3;
constexpr double pulse_tolerance_pct = 2.0;
constexpr double port_ohm = 40.0;

// AC grid for the pulse reference. 10 MHz steps give a 100 ns period, far longer than the response,
// and by 20 GHz the line passes nothing of the pulse that matters.
constexpr int sweep_points = 2001;
constexpr double sweep_stop = 20e9;
constexpr std::size_t transform_size = 16384;

// 625 ps pulse with 50 ps linear edges, compared over the first 10 ns. The 5 ps step is one that a
// lane can afford, and it leaves about 0.2 % of interpolation error.
const Pulse pulse{100e-12, 50e-12, 625e-12};
constexpr double transient_step = 5e-12;
constexpr double transient_stop = 12e-9;
constexpr double compare_stop = 10e-9;

const char* ports = "dq_near dq_far aggl_near aggl_far aggr_near aggr_far dqst_near dqst_far dqsc_near dqsc_far 0";

struct Options {
    fs::path work, netlist;
    double shift = 0;
    double transient_loss_db = 0;
    bool expect_mismatch = false;
    bool cost = false;
};

[[noreturn]] void usage() {
    std::cerr << "usage: channel_check WORK_FOLDER CHANNEL_NETLIST [--shift-ps X] [--transient-loss-db X] "
                 "[--expect-mismatch] [--cost]\n";
    std::exit(2);
}

Options parse(int argc, char** argv) {
    if (argc < 3) usage();
    Options options;
    options.work = argv[1];
    options.netlist = argv[2];
    for (int i = 3; i < argc; ++i) {
        std::string flag = argv[i];
        auto number = [&]() {
            if (i + 1 >= argc) usage();
            char* end = nullptr;
            double value = std::strtod(argv[++i], &end);
            if (*end != '\0' || !std::isfinite(value)) usage();
            return value;
        };
        if (flag == "--shift-ps") options.shift = number() * 1e-12;
        else if (flag == "--transient-loss-db") options.transient_loss_db = number();
        else if (flag == "--expect-mismatch") options.expect_mismatch = true;
        else if (flag == "--cost") options.cost = true;
        else usage();
    }
    return options;
}

double db(Complex value) { return 20 * std::log10(std::abs(value)); }

double finite(double value, const std::string& name) {
    if (!std::isfinite(value)) throw std::runtime_error(name + " is not a finite number");
    return value;
}

void simulate(const fs::path& work, const std::string& name, const std::string& deck) {
    std::string log;
    if (!run_ngspice(work.string(), name, deck, &log)) {
        std::size_t from = log.size() > 2000 ? log.size() - 2000 : 0;
        throw std::runtime_error("ngspice failed on " + name + ".sp, end of its log:\n" + log.substr(from));
    }
}

std::string neighbour_terminations() {
    std::ostringstream deck;
    for (std::string port : {"aggl_near", "aggl_far", "aggr_near", "aggr_far"})
        deck << "r" << port << " " << port << " 0 " << port_ohm << "\n";
    return deck.str();
}

// Every port at 40 ohm. DQ, DQS_t and DQS_c each have their own source, which is harmless because
// the strobe lines do not couple. Crosstalk is read at the neighbours, which by reciprocity equals
// that from a neighbour into DQ.
std::string ac_deck(const fs::path& netlist) {
    std::ostringstream deck;
    deck << "channel S21 and crosstalk, 40 ohm ports\n"
         << ".include \"" << netlist.string() << "\"\n"
         << "x1 " << ports << " channel\n";
    for (std::string line : {"dq", "dqst", "dqsc"})
        deck << "v" << line << " src_" << line << " 0 dc 0 ac 1\n"
             << "r" << line << " src_" << line << " " << line << "_near " << port_ohm << "\n"
             << "r" << line << "_far " << line << "_far 0 " << port_ohm << "\n";
    deck << neighbour_terminations() << ".control\nset wr_singlescale\nset wr_vecnames\n"
         << "ac lin " << sweep_points << " 0 " << sweep_stop << "\nwrdata channel_ac.txt";
    for (std::string node : {"dq_far", "dqst_far", "dqsc_far", "aggl_near", "aggl_far", "aggr_near", "aggr_far"})
        deck << " real(v(" << node << ")) imag(v(" << node << "))";
    deck << "\n.endc\n.end\n";
    return deck.str();
}

// DQ and DQS_t driven from 1 V at the near end, far ends open in xopen and shorted in xshort
std::string impedance_deck(const fs::path& netlist) {
    std::ostringstream deck;
    deck << "channel open and short input impedance\n"
         << ".include \"" << netlist.string() << "\"\n";
    for (std::string end : {"open", "short"}) {
        std::string tag = "_" + end;
        deck << "x" << end << " dq_near" << tag << " dq_far" << tag << " aggl_near" << tag << " aggl_far" << tag
             << " aggr_near" << tag << " aggr_far" << tag << " dqst_near" << tag << " dqst_far" << tag << " dqsc_near"
             << tag << " dqsc_far" << tag << " 0 channel\n"
             << "vdq" << tag << " dq_near" << tag << " 0 dc 0 ac 1\n"
             << "vdqst" << tag << " dqst_near" << tag << " 0 dc 0 ac 1\n";
        for (std::string port : {"aggl_near", "aggl_far", "aggr_near", "aggr_far", "dqsc_near", "dqsc_far"})
            deck << "r" << port << tag << " " << port << tag << " 0 " << port_ohm << "\n";
        if (end == "short") deck << "vdq_far_short dq_far_short 0 0\nvdqst_far_short dqst_far_short 0 0\n";
    }
    deck << ".control\nset wr_singlescale\nset wr_vecnames\n"
         << "ac lin 3 " << loss_frequency - 100e6 << " " << loss_frequency + 100e6 << "\nwrdata channel_z0.txt";
    for (std::string source : {"vdq_open", "vdq_short", "vdqst_open", "vdqst_short"})
        deck << " real(i(" << source << ")) imag(i(" << source << "))";
    deck << "\n.endc\n.end\n";
    return deck.str();
}

std::string pulse_deck(const fs::path& netlist) {
    std::ostringstream deck;
    deck << "channel pulse response, 40 ohm source and load\n"
         << ".include \"" << netlist.string() << "\"\n"
         << "x1 " << ports << " channel\n"
         << "vdq src 0 " << pulse.spice() << "\n"
         << "rdq src dq_near " << port_ohm << "\nrdq_far dq_far 0 " << port_ohm << "\n";
    for (std::string line : {"dqst", "dqsc"})
        deck << "r" << line << " " << line << "_near 0 " << port_ohm << "\nr" << line << "_far " << line << "_far 0 "
             << port_ohm << "\n";
    deck << neighbour_terminations() << ".control\nset wr_singlescale\nset wr_vecnames\n"
         << "tran " << transient_step << " " << transient_stop << " 0 " << transient_step << "\n"
         << "wrdata channel_pulse.txt v(dq_far)\n.endc\n.end\n";
    return deck.str();
}

// PRBS7 (x^7 + x^6 + 1) or a clock as a PWL of 0 to 400 mV with 50 ps edges
std::string bit_source(int seed, int bits, bool inverted_clock) {
    std::ostringstream points;
    points << "PWL(0 0";
    int state = seed, previous = 0;
    for (int i = 0; i < bits; ++i) {
        int bit;
        if (seed == 0) {
            bit = (i % 2) ^ int(inverted_clock);
        } else {
            bit = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | bit) & 0x7f;
        }
        if (bit != previous) {
            double start = 1e12 * (i * 625e-12 + 1e-12);
            points << " " << start << "p " << 0.4 * previous << " " << start + 50 << "p " << 0.4 * bit;
            previous = bit;
        }
    }
    points << ")";
    return points.str();
}

// 400 ns of five driven lines with 40 ohm drivers and 48 ohm far-end ODT, as a lane would load them
std::string cost_deck(const fs::path& netlist) {
    std::ostringstream deck;
    deck << "channel alone, 400 ns with five driven lines\n"
         << ".include \"" << netlist.string() << "\"\n"
         << "x1 " << ports << " channel\n";
    const std::vector<std::pair<std::string, std::string>> sources = {
        {"dq", bit_source(0x5a, 640, false)},  {"aggl", bit_source(0x13, 640, false)},
        {"aggr", bit_source(0x7e, 640, false)}, {"dqst", bit_source(0, 640, false)},
        {"dqsc", bit_source(0, 640, true)}};
    for (const auto& [line, source] : sources)
        deck << "v" << line << " src_" << line << " 0 " << source << "\n"
             << "r" << line << " src_" << line << " " << line << "_near " << port_ohm << "\n"
             << "r" << line << "_far " << line << "_far 0 48\n";
    deck << ".control\ntran " << transient_step << " 400n 0 " << transient_step << "\n"
         << "rusage traniter tranpoints\n.endc\n.end\n";
    return deck.str();
}

double child_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

Complex input_impedance(const Table& table, const std::string& source) {
    const auto& frequency = table.columns[0];
    std::size_t row = 0;
    while (row < frequency.size() && std::fabs(frequency[row] - loss_frequency) > 1) ++row;
    if (row == frequency.size()) throw std::runtime_error("impedance run has no point at the loss frequency");
    Complex current(table.column("real(i(" + source + "))")[row], table.column("imag(i(" + source + "))")[row]);
    if (std::abs(current) == 0) throw std::runtime_error("no current in " + source);
    return -1.0 / current;
}

}  // namespace

int main(int argc, char** argv) {
    Options options = parse(argc, argv);
    setenv("SPICE_USERINIT_DIR", ORGALOW_SPICE_DIR, 0);
    int failures = 0;
    auto fail = [&](const std::string& text) {
        std::printf("FAIL %s\n", text.c_str());
        ++failures;
    };

    try {
        fs::create_directories(options.work);
        fs::path netlist = fs::absolute(options.netlist);
        if (!fs::exists(netlist)) throw std::runtime_error("no channel netlist at " + netlist.string());

        // committed netlist against its generator
        Ladder ladder = design(LadderSpec{});
        if (read_text(netlist.string()) != orgalow::netlist(ladder))
            fail(netlist.string() + " differs from the output of channel_gen, regenerate it");

        fs::path transient_netlist = netlist;
        if (options.transient_loss_db > 0) {
            LadderSpec other;
            other.loss_db = options.transient_loss_db;
            transient_netlist = fs::absolute(options.work / "channel_other.spice");
            write_text(transient_netlist.string(), orgalow::netlist(design(other)));
            std::printf("transient_netlist = %s (%g dB ladder)\n", transient_netlist.c_str(), options.transient_loss_db);
        }

        // S21 and crosstalk
        simulate(options.work, "channel_ac", ac_deck(netlist));
        Table ac = read_wrdata((options.work / "channel_ac.txt").string());
        Response through = read_response(ac, "v(dq_far)");
        if (through.frequency.size() != std::size_t(sweep_points)) throw std::runtime_error("AC sweep is short");
        auto s_parameter = [&](const std::string& node) {
            Response response = read_response(ac, "v(" + node + ")");
            return 2.0 * response.at(loss_frequency);
        };

        double loss = finite(-db(2.0 * through.at(loss_frequency)), "insertion_loss_db");
        std::printf("insertion_loss_db = %.3f (limits %.1f to %.1f at %g MHz)\n", loss, loss_low_db, loss_high_db,
                    loss_frequency * 1e-6);
        if (!(loss >= loss_low_db && loss <= loss_high_db)) fail("insertion_loss_db out of its limits");
        for (std::string line : {"dqst", "dqsc"}) {
            double strobe_loss = finite(-db(s_parameter(line + "_far")), line + "_loss_db");
            std::printf("%s_loss_db = %.3f\n", line.c_str(), strobe_loss);
            if (!(strobe_loss >= loss_low_db && strobe_loss <= loss_high_db)) fail(line + "_loss_db out of its limits");
        }
        double next = finite(std::max(db(s_parameter("aggl_near")), db(s_parameter("aggr_near"))), "next_db");
        double fext = finite(std::max(db(s_parameter("aggl_far")), db(s_parameter("aggr_far"))), "fext_db");
        std::printf("next_db = %.2f (worse neighbour, %g MHz)\nfext_db = %.2f (worse neighbour, %g MHz)\n", next,
                    loss_frequency * 1e-6, fext, loss_frequency * 1e-6);

        // data for the loss plot
        std::ostringstream csv;
        csv << "# written by channel_check from its AC run " << (options.work / "channel_ac.sp").string() << "\n"
            << "# frequency_ghz s21_db next_left_db fext_left_db next_right_db fext_right_db\n";
        Response next_left = read_response(ac, "v(aggl_near)"), fext_left = read_response(ac, "v(aggl_far)");
        Response next_right = read_response(ac, "v(aggr_near)"), fext_right = read_response(ac, "v(aggr_far)");
        for (std::size_t k = 1; k < through.frequency.size() && through.frequency[k] <= 4e9 + 1; ++k) {
            char row[160];
            std::snprintf(row, sizeof row, "%.3f %.3f %.3f %.3f %.3f %.3f\n", through.frequency[k] * 1e-9,
                          db(2.0 * through.value[k]), db(2.0 * next_left.value[k]), db(2.0 * fext_left.value[k]),
                          db(2.0 * next_right.value[k]), db(2.0 * fext_right.value[k]));
            csv << row;
        }
        write_text((options.work / "channel_loss.csv").string(), csv.str());

        // characteristic impedance
        simulate(options.work, "channel_z0", impedance_deck(netlist));
        Table z0_table = read_wrdata((options.work / "channel_z0.txt").string());
        Complex z0 = std::sqrt(input_impedance(z0_table, "vdq_open") * input_impedance(z0_table, "vdq_short"));
        Complex z0_strobe = std::sqrt(input_impedance(z0_table, "vdqst_open") * input_impedance(z0_table, "vdqst_short"));
        finite(std::abs(z0) + std::abs(z0_strobe), "z0_800mhz_ohm");
        std::printf("z0_ohm = %.2f (sqrt(L/C), high-frequency L and C of the ladder)\n",
                    std::sqrt(ladder.inductance / ladder.capacitance));
        std::printf("z0_800mhz_ohm = %.2f %+.2fj (DQ, sqrt(Zopen Zshort))\n", z0.real(), z0.imag());
        std::printf("z0_dqs_800mhz_ohm = %.2f %+.2fj (DQS_t)\n", z0_strobe.real(), z0_strobe.imag());

        // pulse response against the inverse FFT of S21
        simulate(options.work, "channel_pulse", pulse_deck(transient_netlist));
        Table transient_table = read_wrdata((options.work / "channel_pulse.txt").string());
        Waveform transient = waveform(transient_table, "v(dq_far)");
        if (transient.stop() < transient_stop * 0.999) throw std::runtime_error("transient stopped early");
        for (double& t : transient.t) t += options.shift;
        if (options.shift != 0) std::printf("transient_shift_ps = %g\n", options.shift * 1e12);

        Waveform reference = pulse_response(through, pulse, transform_size);
        Comparison comparison = compare(transient, reference, options.shift > 0 ? options.shift : 0, compare_stop);
        finite(comparison.percent(), "pulse_error_pct");
        double delay = rising_crossing(transient, comparison.peak / 2, 0) - pulse.middle_of_rise();
        double front = rising_crossing(transient, comparison.peak / 10, 0) - pulse.middle_of_rise();
        std::printf("pulse = 0 to 1 V open circuit, %g ps at 50 %%, %g ps linear edges, 40 ohm source and load, "
                    "%g ps largest step\n", pulse.width * 1e12, pulse.rise * 1e12, transient_step * 1e12);
        std::printf("reference = inverse FFT of S21, %d points from 0 to %g GHz, %zu-point transform\n", sweep_points,
                    sweep_stop * 1e-9, transform_size);
        std::printf("pulse_peak_v = %.4f\n", comparison.peak);
        std::printf("delay_ps = %.1f (source 50 %% to half the received peak)\n", delay * 1e12);
        std::printf("front_delay_ps = %.1f (source 50 %% to a tenth of the received peak)\n", front * 1e12);
        std::printf("pulse_error_pct = %.3f (largest difference at %.0f ps, tolerance %.1f %% of the peak)\n",
                    comparison.percent(), comparison.at * 1e12, pulse_tolerance_pct);

        bool mismatch = comparison.percent() > pulse_tolerance_pct;
        if (options.expect_mismatch) {
            if (mismatch) std::printf("mismatch caught, as this run expects\n");
            else fail("pulse_error_pct within tolerance where a mismatch was expected");
        } else if (mismatch) {
            fail("pulse_error_pct above its tolerance");
        }

        if (options.cost) {
            double before = child_cpu_seconds();
            simulate(options.work, "channel_cost", cost_deck(netlist));
            std::printf("cost_400ns_cpu_s = %.1f (five driven lines, %g ps largest step, ngspice and its shell)\n",
                        child_cpu_seconds() - before, transient_step * 1e12);
        }
    } catch (const std::exception& error) {
        fail(std::string("channel_check: ") + error.what());
    }

    if (failures == 0) std::printf("PASS channel_check\n");
    return failures == 0 ? 0 : 1;
}
