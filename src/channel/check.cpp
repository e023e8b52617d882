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
#include "common/prbs.hpp"
#include "measure/waveform.hpp"

namespace fs = std::filesystem;
using namespace orgalow;

namespace {

constexpr double loss_frequency = 800e6;
constexpr double loss_low_db = 5.7, loss_high_db = 6.3;
constexpr double pulse_tolerance_pct = 2.0;
constexpr double port_ohm = 40.0;

// Z0 and delay of the line without its losses, each within 10 % of 40 ohm and 400 ps
constexpr double z0_low_ohm = 36, z0_high_ohm = 44;
constexpr double delay_low_ps = 360, delay_high_ps = 440;

// AC grid for the pulse reference. 10 MHz steps give a 100 ns period, far longer than the response,
// and by 20 GHz the line passes nothing of the pulse that matters.
constexpr int sweep_points = 2001;
constexpr double sweep_stop = 20e9;
constexpr std::size_t transform_size = 16384;

// 625 ps pulse with 50 ps linear edges, compared over the first 10 ns, at the lane's time step
const Pulse pulse{100e-12, 50e-12, 625e-12};
constexpr double transient_stop = 12e-9;
constexpr double compare_stop = 10e-9;

const char* ports = "dq_near dq_far aggl_near aggl_far aggr_near aggr_far dqst_near dqst_far dqsc_near dqsc_far 0";

struct Options {
    fs::path work, netlist;
    double shift = 0;
    double transient_loss_db = 0;  // a ladder of this loss in the transient alone
    double impedance = 0, delay = 0;  // a ladder of this Z0 or delay in every run
    std::string expect_fail;       // a check that must fail: pulse, z0 or delay
    bool cost = false;
};

[[noreturn]] void usage() {
    std::cerr << "usage: channel_check WORK_FOLDER CHANNEL_NETLIST [--shift-ps X] [--transient-loss-db X] "
                 "[--impedance-ohm X] [--delay-ps X] [--expect-fail pulse|z0|delay] [--cost]\n";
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
        else if (flag == "--impedance-ohm") options.impedance = number();
        else if (flag == "--delay-ps") options.delay = number() * 1e-12;
        else if (flag == "--expect-fail" && i + 1 < argc) options.expect_fail = argv[++i];
        else if (flag == "--cost") options.cost = true;
        else usage();
    }
    if (!options.expect_fail.empty() && options.expect_fail != "pulse" && options.expect_fail != "z0" &&
        options.expect_fail != "delay")
        usage();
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

// DQ and DQS_t each get the pulse, which is harmless because DQS_t couples to nothing
std::string pulse_deck(const fs::path& netlist) {
    std::ostringstream deck;
    deck << "channel pulse response, 40 ohm source and load\n"
         << ".include \"" << netlist.string() << "\"\n"
         << "x1 " << ports << " channel\n";
    for (std::string line : {"dq", "dqst"})
        deck << "v" << line << " src_" << line << " 0 " << pulse.spice() << "\n"
             << "r" << line << " src_" << line << " " << line << "_near " << port_ohm << "\n"
             << "r" << line << "_far " << line << "_far 0 " << port_ohm << "\n";
    deck << "rdqsc dqsc_near 0 " << port_ohm << "\nrdqsc_far dqsc_far 0 " << port_ohm << "\n";
    deck << neighbour_terminations() << ".options " << lane_transient.options << "\n"
         << ".control\nset wr_singlescale\nset wr_vecnames\n"
         << "tran " << lane_transient.print_step << " " << transient_stop << " 0 " << lane_transient.largest_step << "\n"
         << "wrdata channel_pulse.txt v(dq_far) v(dq_near) v(dqst_far) v(dqst_near)\n.endc\n.end\n";
    return deck.str();
}

// PRBS7 from a seed, or with seed 0 a clock, as a PWL of 0 to 400 mV with 50 ps edges
std::string bit_source(unsigned seed, int bits, bool inverted_clock) {
    std::ostringstream points;
    points << "PWL(0 0";
    std::vector<bool> pattern = seed == 0 ? std::vector<bool>() : prbs7(seed, bits);
    int previous = 0;
    for (int i = 0; i < bits; ++i) {
        int bit = seed == 0 ? (i % 2) ^ int(inverted_clock) : int(pattern[i]);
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
    deck << ".options " << lane_transient.options << "\n.control\ntran " << lane_transient.print_step << " 400n 0 "
         << lane_transient.largest_step << "\nrusage traniter tranpoints\n.endc\n.end\n";
    return deck.str();
}

double child_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// Z0 and delay without the losses, from the open and short input impedance at one frequency.
// Those give the line's series Z = R + jwL and shunt Y, and the skin effect's internal
// reactance is taken as equal to the resistance above DC, so the outer inductance is
// (Im Z - (Re Z - Rdc)) / w. tanh of the line's gamma l fixes its phase only to a multiple of
// pi, and the multiple is the one that puts the phase delay nearest the pulse's first arrival.
struct LineFigures {
    double z0, delay, resistance, capacitance;
};

LineFigures lossless_figures(Complex open, Complex shorted, double frequency, double dc_resistance, double arrival) {
    constexpr double pi = 3.14159265358979323846;
    double w = 2 * pi * frequency;
    Complex z0 = std::sqrt(open * shorted), base = std::atanh(std::sqrt(shorted / open));
    Complex gamma = base;
    for (int k = -1; k <= 4; ++k) {
        Complex candidate = base + Complex(0, k * pi);
        if (std::fabs(candidate.imag() / w - arrival) < std::fabs(gamma.imag() / w - arrival)) gamma = candidate;
    }
    Complex series = gamma * z0, shunt = gamma / z0;
    double outer = (series.imag() - (series.real() - dc_resistance)) / w, capacitance = shunt.imag() / w;
    if (!(outer > 0) || !(capacitance > 0)) throw std::runtime_error("no positive L and C from the impedance run");
    return {std::sqrt(outer / capacitance), std::sqrt(outer * capacitance), series.real(), capacitance};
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
    bool caught = false;
    auto fail = [&](const std::string& text) {
        std::printf("FAIL %s\n", text.c_str());
        ++failures;
    };
    // a failed limit, or the one that this run is meant to catch
    auto limit = [&](const std::string& check, bool met, const std::string& text) {
        if (met) return;
        if (check == options.expect_fail) {
            std::printf("caught, as this run expects: %s\n", text.c_str());
            caught = true;
        } else {
            fail(text);
        }
    };

    try {
        fs::create_directories(options.work);
        fs::path netlist = fs::absolute(options.netlist);
        if (!fs::exists(netlist)) throw std::runtime_error("no channel netlist at " + netlist.string());

        // committed netlist against its generator
        Ladder ladder = design(LadderSpec{});
        if (read_text(netlist.string()) != orgalow::netlist(ladder))
            fail(netlist.string() + " differs from the output of channel_gen, regenerate it");

        // a ladder built for another Z0 or delay, in every run
        fs::path measured = netlist;
        if (options.impedance > 0 || options.delay > 0) {
            LadderSpec other;
            if (options.impedance > 0) other.impedance = options.impedance;
            if (options.delay > 0) other.delay = options.delay;
            measured = fs::absolute(options.work / "channel_built.spice");
            write_text(measured.string(), orgalow::netlist(design(other)));
            std::printf("measured netlist built for %g ohm and %g ps\n", other.impedance, other.delay * 1e12);
        }

        fs::path transient_netlist = measured;
        if (options.transient_loss_db > 0) {
            LadderSpec other;
            other.loss_db = options.transient_loss_db;
            transient_netlist = fs::absolute(options.work / "channel_other.spice");
            write_text(transient_netlist.string(), orgalow::netlist(design(other)));
            std::printf("transient_netlist = %s (%g dB ladder)\n", transient_netlist.c_str(), options.transient_loss_db);
        }

        // S21 and crosstalk
        simulate(options.work, "channel_ac", ac_deck(measured));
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
        simulate(options.work, "channel_z0", impedance_deck(measured));
        Table z0_table = read_wrdata((options.work / "channel_z0.txt").string());
        Complex z0 = std::sqrt(input_impedance(z0_table, "vdq_open") * input_impedance(z0_table, "vdq_short"));
        Complex z0_strobe = std::sqrt(input_impedance(z0_table, "vdqst_open") * input_impedance(z0_table, "vdqst_short"));
        finite(std::abs(z0) + std::abs(z0_strobe), "z0_800mhz_ohm");
        std::printf("z0_ohm = %.2f (sqrt(L/C), high-frequency L and C of the ladder)\n",
                    std::sqrt(ladder.inductance / ladder.capacitance));
        std::printf("z0_800mhz_ohm = %.2f %+.2fj (DQ, sqrt(Zopen Zshort))\n", z0.real(), z0.imag());
        std::printf("z0_dqs_800mhz_ohm = %.2f %+.2fj (DQS_t)\n", z0_strobe.real(), z0_strobe.imag());

        // where the loss goes, from the ladder's own formulas
        LossSplit split = loss_split(ladder);
        std::printf("loss_dc_db = %.2f\nloss_conductor_db = %.2f (800 MHz, dielectric branches left out)\n"
                    "loss_dielectric_db = %.2f (800 MHz, series resistance left out)\n",
                    split.dc_db, split.conductor_db, split.dielectric_db);

        // pulse response against the inverse FFT of S21
        simulate(options.work, "channel_pulse", pulse_deck(transient_netlist));
        Table transient_table = read_wrdata((options.work / "channel_pulse.txt").string());
        Waveform transient = waveform(transient_table, "v(dq_far)");
        if (transient.stop() < transient_stop * 0.999) throw std::runtime_error("transient stopped early");
        for (double& t : transient.t) t += options.shift;
        if (options.shift != 0) std::printf("transient_shift_ps = %g\n", options.shift * 1e12);

        // Z0 and delay without the losses, for DQ and DQS_t
        for (std::string line : {"dq", "dqst"}) {
            Waveform far = waveform(transient_table, "v(" + line + "_far)");
            double peak = 0;
            for (double value : far.v) peak = std::max(peak, value);
            double arrival = finite(rising_crossing(far, peak / 10, 0) - pulse.middle_of_rise(), line + "_front_delay");
            double dc = std::abs(read_response(ac, "v(" + line + "_far)").value[0]);
            double dc_resistance = finite(port_ohm / dc - 2 * port_ohm, line + "_dc_resistance");
            Complex open = input_impedance(z0_table, "v" + line + "_open");
            Complex shorted = input_impedance(z0_table, "v" + line + "_short");
            LineFigures figures = lossless_figures(open, shorted, loss_frequency, dc_resistance, arrival);
            std::printf("%s_front_delay_ps = %.1f (source 50 %% to a tenth of the received peak)\n", line.c_str(),
                        arrival * 1e12);
            std::printf("%s_rdc_ohm = %.2f\n%s_r_800mhz_ohm = %.1f\n%s_c_800mhz_pf = %.2f\n", line.c_str(),
                        dc_resistance, line.c_str(), figures.resistance, line.c_str(), figures.capacitance * 1e12);
            std::printf("%s_z0_lossless_ohm = %.2f (limits %g to %g)\n", line.c_str(), figures.z0, z0_low_ohm,
                        z0_high_ohm);
            std::printf("%s_delay_lossless_ps = %.1f (limits %g to %g)\n", line.c_str(), figures.delay * 1e12,
                        delay_low_ps, delay_high_ps);
            limit("z0", figures.z0 >= z0_low_ohm && figures.z0 <= z0_high_ohm, line + "_z0_lossless_ohm out of its limits");
            limit("delay", figures.delay * 1e12 >= delay_low_ps && figures.delay * 1e12 <= delay_high_ps,
                  line + "_delay_lossless_ps out of its limits");
        }

        Waveform reference = pulse_response(through, pulse, transform_size);
        Comparison comparison = compare(transient, reference, options.shift > 0 ? options.shift : 0, compare_stop);
        finite(comparison.percent(), "pulse_error_pct");
        double delay = rising_crossing(transient, comparison.peak / 2, 0) - pulse.middle_of_rise();
        std::printf("pulse = 0 to 1 V open circuit, %g ps at 50 %%, %g ps linear edges, 40 ohm source and load, "
                    "the lane's transient (%s largest step, %s)\n", pulse.width * 1e12, pulse.rise * 1e12,
                    lane_transient.largest_step, lane_transient.options);
        std::printf("reference = inverse FFT of S21, %d points from 0 to %g GHz, %zu-point transform\n", sweep_points,
                    sweep_stop * 1e-9, transform_size);
        std::printf("pulse_peak_v = %.4f\n", comparison.peak);
        std::printf("delay_ps = %.1f (source 50 %% to half the received peak)\n", delay * 1e12);
        std::printf("pulse_error_pct = %.3f (largest difference at %.0f ps, tolerance %.1f %% of the peak)\n",
                    comparison.percent(), comparison.at * 1e12, pulse_tolerance_pct);

        limit("pulse", comparison.percent() <= pulse_tolerance_pct, "pulse_error_pct above its tolerance");

        if (options.cost) {
            double before = child_cpu_seconds();
            simulate(options.work, "channel_cost", cost_deck(netlist));
            std::printf("cost_400ns_cpu_s = %.1f (five driven lines, the lane's transient, ngspice and its shell)\n",
                        child_cpu_seconds() - before);
        }
    } catch (const std::exception& error) {
        fail(std::string("channel_check: ") + error.what());
    }

    if (!options.expect_fail.empty() && !caught) fail("the " + options.expect_fail + " check passed where this run expects it to fail");
    if (failures == 0) std::printf("PASS channel_check\n");
    return failures == 0 ? 0 : 1;
}
