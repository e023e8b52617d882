// Known-answer tests of the FFT, the pulse reference, the comparison and the ladder design.
#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <functional>
#include <string>

#include "channel/ladder.hpp"
#include "channel/spectrum.hpp"

namespace fs = std::filesystem;
using namespace orgalow;

namespace {

constexpr double pi = 3.14159265358979323846;
int failures = 0;

void expect(bool condition, const std::string& name) {
    std::printf("%s %s\n", condition ? "PASS" : "FAIL", name.c_str());
    if (!condition) ++failures;
}

bool throws(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

Waveform sampled(const std::function<double(double)>& signal, double stop, double step) {
    Waveform wave;
    for (std::size_t i = 0; double(i) * step <= stop; ++i) {
        double t = double(i) * step;
        wave.t.push_back(t);
        wave.v.push_back(signal(t));
    }
    return wave;
}

double worst_difference(const Waveform& wave, const std::function<double(double)>& signal, double stop) {
    double worst = 0;
    for (std::size_t i = 0; i < wave.t.size() && wave.t[i] <= stop; ++i)
        worst = std::max(worst, std::fabs(wave.v[i] - signal(wave.t[i])));
    return worst;
}

void fft_tests() {
    std::vector<Complex> data(16, 0.0);
    data[3] = 1;
    fft(data, false);
    double worst = 0;
    for (std::size_t k = 0; k < 16; ++k) worst = std::max(worst, std::abs(data[k] - std::polar(1.0, -2 * pi * 3 * k / 16.0)));
    expect(worst < 1e-12, "fft of a unit sample at 3 is exp(-j 2 pi 3 k / N)");

    fft(data, true);
    worst = 0;
    for (std::size_t k = 0; k < 16; ++k) worst = std::max(worst, std::abs(data[k] - (k == 3 ? 16.0 : 0.0)));
    expect(worst < 1e-12, "inverse fft returns N times the input");

    std::vector<Complex> odd(12, 0.0);
    expect(throws([&] { fft(odd, false); }), "fft rejects a length of 12");
}

void pulse_tests() {
    Pulse pulse{100e-12, 50e-12, 625e-12};
    expect(std::fabs(pulse.value(125e-12) - 0.5) < 1e-12 && std::fabs(pulse.value(750e-12) - 0.5) < 1e-12,
           "pulse crosses 50 % at 125 ps and 750 ps");

    // rectangle-rule transform of the sampled trapezoid
    double worst = 0;
    for (double f : {0.0, 0.5e9, 1.6e9, 5e9}) {
        Complex sum = 0;
        double step = 0.05e-12;
        for (double t = 0; t < 1e-9; t += step) sum += pulse.value(t) * std::polar(step, -2 * pi * f * t);
        worst = std::max(worst, std::abs(sum - pulse.spectrum(f)) / pulse.width);
    }
    expect(worst < 1e-3, "pulse spectrum matches a numerical transform within 0.1 %");

    // 0.5 exp(-(f / 5 GHz)^2) with 400 ps of delay, against the pulse convolved in time with the
    // matching Gaussian impulse response; the Gaussian keeps the 20 GHz truncation out of the answer
    const double corner = 5e9, lag = 400e-12;
    Response delay;
    for (int k = 0; k < 2001; ++k) {
        double f = k * 10e6;
        delay.frequency.push_back(f);
        delay.value.push_back(std::polar(0.5 * std::exp(-std::pow(f / corner, 2)), -2 * pi * f * lag));
    }
    auto convolved = [&](double t, double gain, double shift) {
        double sum = 0, step = 0.2e-12;
        for (double s = -300e-12; s <= 300e-12; s += step)
            sum += pulse.value(t - shift - s) * std::sqrt(pi) * corner * std::exp(-std::pow(pi * corner * s, 2)) * step;
        return gain * sum;
    };
    Waveform wave = pulse_response(delay, pulse, 16384);
    double late = worst_difference(wave, [&](double t) { return convolved(t, 0.5, lag); }, 3e-9);
    double early = worst_difference(wave, [&](double t) { return convolved(t, 0.5, -lag); }, 3e-9);
    double whole = worst_difference(wave, [&](double t) { return convolved(t, 1.0, lag); }, 3e-9);
    expect(late < 0.001, "inverse FFT matches the time-domain convolution within 0.2 % of 0.5 V");
    expect(early > 0.25 && whole > 0.25, "a wrong delay sign or a factor of 2 is far outside that");
    expect(throws([&] { pulse_response(delay, pulse, 2048); }), "a transform shorter than the sweep fails");
}

void compare_tests() {
    auto bump = [](double t) { return std::exp(-std::pow((t - 1e-9) / 200e-12, 2)); };
    // the transient is taken at its own time points, coarser than the reference's
    Waveform reference = sampled(bump, 5e-9, 1e-12);
    Waveform same = sampled(bump, 5e-9, 5e-12);
    Waveform shifted = sampled([&](double t) { return bump(t - 20e-12); }, 5e-9, 5e-12);
    Waveform half = sampled([&](double t) { return 0.5 * bump(t); }, 5e-9, 5e-12);

    expect(compare(same, reference, 0, 4e-9).percent() < 0.01, "a transient equal to the reference scores 0");
    double shift_error = compare(shifted, reference, 0, 4e-9).percent();
    expect(shift_error > 5 && shift_error < 10, "a 20 ps shift of a 200 ps bump scores about 8 %");
    expect(std::fabs(compare(half, reference, 0, 4e-9).percent() - 100) < 0.1,
           "half the reference scores 100 % of the transient's own peak");

    // errors of 0.1 and 0.3 placed in both orders
    for (bool larger_first : {true, false}) {
        double early = larger_first ? 0.3 : 0.1, late = larger_first ? 0.1 : 0.3;
        Waveform wave = sampled([&](double t) {
            return bump(t) + (std::fabs(t - 0.5e-9) < 1e-13 ? early : 0) + (std::fabs(t - 2e-9) < 1e-13 ? late : 0);
        }, 5e-9, 5e-12);
        Comparison result = compare(same, wave, 0, 4e-9);
        expect(std::fabs(result.worst - 0.3) < 1e-9 && std::fabs(result.at - (larger_first ? 0.5e-9 : 2e-9)) < 1e-12,
               std::string("worst difference found with the larger one ") + (larger_first ? "first" : "last"));
    }

    expect(throws([&] { compare(same, reference, 0, 6e-9); }), "a window past the transient fails");
    Waveform zero = sampled([](double) { return 0.0; }, 5e-9, 1e-12);
    expect(throws([&] { compare(zero, reference, 0, 4e-9); }), "a zero transient fails");
}

void crossing_tests() {
    Waveform ramp = sampled([](double t) { return t / 1e-9; }, 2e-9, 10e-12);
    expect(std::fabs(rising_crossing(ramp, 0.25, 0) - 0.25e-9) < 1e-15, "rising ramp crosses 0.25 at 250 ps");
    Waveform fall = sampled([](double t) { return 1 - t / 1e-9; }, 2e-9, 10e-12);
    expect(throws([&] { rising_crossing(fall, 0.5, 0); }), "a falling edge is no rising crossing");
    expect(throws([&] { rising_crossing(ramp, 3.0, 0); }), "a level never reached fails");
}

void file_tests(const fs::path& cases) {
    auto load = [&](const std::string& name) { return read_response(read_wrdata((cases / name).string()), "v(out)"); };
    bool good = false;
    try {
        Response response = load("channel-ac-good.txt");
        good = response.frequency.size() == 3 && std::abs(response.at(1e9) - Complex(0.25, -0.25)) < 1e-15 &&
               std::abs(response.at(2e9) - Complex(0, -0.125)) < 1e-15 && throws([&] { response.at(1.5e9); });
    } catch (const std::exception& error) {
        std::printf("  %s\n", error.what());
    }
    expect(good, "good AC table reads back its values");

    for (std::string name : {"channel-ac-garbled.txt", "channel-ac-uneven.txt", "channel-ac-no-dc.txt",
                             "channel-ac-short-row.txt"})
        expect(fs::exists(cases / name) && throws([&] { load(name); }), name + " is refused");
    expect(throws([&] { load("channel-ac-absent.txt"); }), "a missing AC table is refused");
}

void ladder_tests() {
    std::vector<double> weights = nonnegative_fit({{1, 0, 1}, {0, 1, 1}}, {2, -1, 1});
    expect(std::fabs(weights[0] - 1.5) < 1e-12 && weights[1] == 0, "nonnegative fit drops a negative weight");

    Ladder ladder = design(LadderSpec{});
    double loss = -20 * std::log10(std::abs(transmission(ladder, 800e6)));
    expect(std::fabs(loss - 6.0) < 1e-6, "designed ladder loses 6.0 dB at 800 MHz");
    expect(std::fabs(std::abs(transmission(ladder, 0)) - 80 / (80 + ladder.dc_resistance)) < 1e-9,
           "DC transmission is the divider through Rdc");

    double low = series_impedance(ladder, 800e6).real(), high = series_impedance(ladder, 3.2e9).real();
    double expected = std::sqrt((1 + 3.2e9 / 30e6) / (1 + 800e6 / 30e6));
    expect(std::fabs(high / low / expected - 1) < 0.1, "series resistance rises as sqrt(1 + f / 30 MHz)");
    double tangent = shunt_admittance(ladder, 1e9).real() / (2 * pi * 1e9 * ladder.capacitance);
    expect(std::fabs(tangent / 0.02 - 1) < 0.15, "shunt conductance gives a loss tangent near 0.02 at 1 GHz");

    LossSplit split = loss_split(ladder);
    expect(std::fabs(split.dc_db - 20 * std::log10((80 + ladder.dc_resistance) / 80)) < 1e-9, "DC loss of the divider");
    expect(split.conductor_db > 4 * split.dielectric_db && split.conductor_db < 6.0 && split.dielectric_db > 0,
           "the loss is mostly in the conductor");

    std::string text = netlist(ladder);
    expect(text.rfind("* generated by channel_gen", 0) == 0, "netlist says it is generated");
    expect(text.find("\n.subckt channel dq_near dq_far aggl_near aggl_far aggr_near aggr_far dqst_near dqst_far "
                     "dqsc_near dqsc_far gnd\n") != std::string::npos,
           "netlist has the channel port order");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: channel_unit TESTS_CASES_FOLDER\n");
        return 2;
    }
    try {
        fft_tests();
        pulse_tests();
        compare_tests();
        crossing_tests();
        file_tests(argv[1]);
        ladder_tests();
    } catch (const std::exception& error) {
        std::printf("FAIL channel_unit: %s\n", error.what());
        ++failures;
    }
    std::printf("%s channel_unit, %d failed\n", failures ? "FAIL" : "PASS", failures);
    return failures ? 1 : 0;
}
