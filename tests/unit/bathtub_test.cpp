#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/bathtub.hpp"

using namespace orgalow;

namespace {

constexpr double ui = 625e-12;
constexpr double amplitude = 0.1;
constexpr double target = 1e-12;
constexpr double q_target = 7.0345;  // Q(7.0345) = 1e-12

// 1010... with edges 1 ps wide at every boundary k UI, so only the jitter closes the eye
Waveform clock_pattern(int bits) {
    Waveform wave;
    for (double t = -2 * ui; t <= (bits + 2) * ui; t += 0.5e-12) {
        double position = t / ui;
        long k = static_cast<long>(std::floor(position));
        double into = t - k * ui;
        bool one = ((k % 2) + 2) % 2 == 0;
        double value = one ? amplitude : -amplitude;
        if (into < 1e-12) value *= into / 1e-12 * 2 - 1;
        wave.t.push_back(t);
        wave.v.push_back(value);
    }
    return wave;
}

std::vector<Sample> centres(int bits, bool inverted = false) {
    std::vector<Sample> list;
    for (int k = 2; k < bits - 2; ++k) list.push_back({(k + 0.5) * ui + 0.5e-12, (k % 2 == 0) != inverted});
    return list;
}

// a flat level of `value` for every bit
Waveform level(double value, int bits) {
    return Waveform{{-2 * ui, (bits + 2) * ui}, {value, value}};
}

}  // namespace

// Every bit has an edge on each side, so the rate is Q((UI/2 - p) / s) + Q((UI/2 + p) / s)
// and the eye at 1e-12 is UI - 2 * 7.03 s.
CASE(gaussian_edge_known_answer) {
    Bathtub tub = bathtub(clock_pattern(40), centres(40), ui, 1e-6, 3e-12, target);
    check::near(tub.width, ui - 2 * q_target * 3e-12, 1.5e-12, "eye at 1e-12 with 3 ps of jitter");
    check::near(tub.centre, 0, 1e-12, "centred on the sampling instants");
    // one point on the slope: 10 ps inside the edge the rate is Q(10 / 3) / 1
    std::size_t k = static_cast<std::size_t>(std::lround((ui / 2 - 10e-12 + ui) / 0.5e-12));
    check::near(std::log10(tub.error_rate.at(k)), std::log10(0.5 * std::erfc(10.0 / 3 / std::sqrt(2.0))), 0.05,
                "rate 10 ps inside the right edge");
}

CASE(jitter_sigma_factor_two_is_caught) {
    Bathtub tub = bathtub(clock_pattern(40), centres(40), ui, 1e-6, 6e-12, target);
    check::near(tub.width, ui - 2 * q_target * 6e-12, 1.5e-12, "eye at 1e-12 with 6 ps of jitter");
    Bathtub narrow = bathtub(clock_pattern(40), centres(40), ui, 1e-6, 3e-12, target);
    check::truth(narrow.width - tub.width > 40e-12, "twice the jitter takes 42 ps more");
}

// 15 mV against 1.5 mV rms is Q(10), far below 1e-12; against 3 mV it is Q(5), far above.
CASE(noise_sigma_factor_two_is_caught) {
    std::vector<Sample> ones;
    for (int k = 2; k < 8; ++k) ones.push_back({(k + 0.5) * ui, true});
    Bathtub quiet = bathtub(level(0.015, 10), ones, ui, 1.5e-3, 0, target);
    Bathtub loud = bathtub(level(0.015, 10), ones, ui, 3e-3, 0, target);
    check::near(quiet.width, ui, 1e-15, "open at 1.5 mV rms");
    check::near(loud.width, 0, 1e-15, "shut at 3 mV rms");
    check::near(std::log10(loud.best_rate), std::log10(0.5 * std::erfc(5 / std::sqrt(2.0))), 0.01, "rate at 3 mV rms");
}

// On 1010... the inverted bits match the neighbours, so the only open run lies a UI away.
CASE(inverted_bits_close_the_eye) {
    Bathtub tub = bathtub(clock_pattern(40), centres(40, true), ui, 1e-3, 3e-12, target);
    std::size_t middle = tub.phase.size() / 2;
    check::near(tub.phase[middle], 0, 1e-15, "middle phase");
    check::truth(tub.error_rate[middle] > 0.99, "every bit wrong at its own instant");
    check::truth(std::abs(tub.centre) > 0.4 * ui, "no open run around the instants");
}

CASE(sign_of_the_margin) {
    std::vector<Sample> ones;
    for (int k = 2; k < 8; ++k) ones.push_back({(k + 0.5) * ui, true});
    Bathtub low = bathtub(level(-0.015, 10), ones, ui, 1.5e-3, 0, target);
    check::near(low.width, 0, 1e-15, "ones below zero are errors");
}

CASE(worst_of_both_orders) {
    Bathtub wide = bathtub(clock_pattern(40), centres(40), ui, 1e-6, 3e-12, target);
    Bathtub narrow = bathtub(clock_pattern(40), centres(40), ui, 1e-6, 6e-12, target);
    check::near(worst(wide, narrow).width, narrow.width, 1e-15, "wide then narrow");
    check::near(worst(narrow, wide).width, narrow.width, 1e-15, "narrow then wide");
}

CASE(garbled_input_fails) {
    Waveform wave = clock_pattern(40);
    wave.v[wave.v.size() / 2] = std::numeric_limits<double>::quiet_NaN();
    check::throws([&] { bathtub(wave, centres(40), ui, 1e-3, 3e-12, target); }, "a value that is no number");
    check::throws([&] { bathtub(clock_pattern(40), {}, ui, 1e-3, 3e-12, target); }, "no bits");
    check::throws([&] { bathtub(clock_pattern(40), centres(40), ui, -1e-3, 3e-12, target); }, "negative noise");
    check::throws([&] { bathtub(clock_pattern(40), centres(40), ui, 1e-3, -3e-12, target); }, "negative jitter");
    check::throws([&] { bathtub(clock_pattern(40), centres(40), ui, 1e-3, 3e-12, 0); }, "a target of zero");
    Waveform ragged = clock_pattern(40);
    ragged.v.pop_back();
    check::throws([&] { bathtub(ragged, centres(40), ui, 1e-3, 3e-12, target); }, "a ragged waveform");
    check::throws([&] { bathtub(clock_pattern(10), centres(40), ui, 1e-3, 3e-12, target); }, "bits past the waveform");
}

int main(int argc, char** argv) { return check::main(argc, argv); }
