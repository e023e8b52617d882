#include <algorithm>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "common/prbs.hpp"
#include "measure/eye.hpp"
#include "measure/waveform.hpp"

using namespace orgalow;

namespace {

constexpr double ui = 625e-12;
constexpr double amplitude = 0.2;
constexpr double transition = 200e-12;  // -A to +A, linear
constexpr double shift = 50e-12;        // even boundaries late, odd ones early
constexpr double margin = 0.01;

const std::string cases_folder = CASES_FOLDER;

std::vector<bool> pattern() { return prbs7(0x7f, 40); }

// NRZ as a sum of linear ramps, one for each boundary k with a transition, centred at
// k UI + shift (k even) or k UI - shift (k odd)
Waveform nrz(const std::vector<bool>& bits) {
    Waveform wave;
    double stop = (bits.size() + 1) * ui;
    for (double t = -ui; t <= stop; t += 1e-12) {
        double value = bits[0] ? amplitude : -amplitude;
        for (std::size_t k = 1; k < bits.size(); ++k) {
            if (bits[k] == bits[k - 1]) continue;
            double centre = k * ui + (k % 2 == 0 ? shift : -shift);
            double position = std::clamp((t - centre) / transition + 0.5, 0.0, 1.0);
            value += (bits[k] ? 2 : -2) * amplitude * position;
        }
        wave.t.push_back(t);
        wave.v.push_back(value);
    }
    return wave;
}

std::vector<Sample> samples(const std::vector<bool>& bits, double offset, bool inverted = false) {
    std::vector<Sample> list;
    for (std::size_t i = 2; i + 2 < bits.size(); ++i) list.push_back({(i + 0.5) * ui + offset, bits[i] != inverted});
    return list;
}

}  // namespace

// 10 mV of a 200 mV ramp over 200 ps is 5 ps, so the eye is UI - 2 shift - 10 ps
CASE(known_eye) {
    auto bits = pattern();
    Eye eye = eye_width(nrz(bits), samples(bits, 20e-12), ui, margin);
    check::near(eye.width, 515e-12, 1.5e-12, "eye width");
    check::truth(eye.open, "sampling point inside the eye");
    check::near(eye.left_margin, 277.5e-12, 1.5e-12, "left margin");
    check::near(eye.right_margin, 237.5e-12, 1.5e-12, "right margin");
    check::near(eye.centre, -20e-12, 1.5e-12, "eye centre before the late sampling point");
}

CASE(inverted_bits_close_the_eye) {
    auto bits = pattern();
    Eye eye = eye_width(nrz(bits), samples(bits, 0, true), ui, margin);
    check::near(eye.width, 0, 1e-15, "eye width with every bit inverted");
    check::truth(!eye.open, "no sampling point inside");
}

CASE(sampling_outside_the_eye) {
    auto bits = pattern();
    Eye eye = eye_width(nrz(bits), samples(bits, 300e-12), ui, margin);
    check::near(eye.width, 515e-12, 1.5e-12, "eye width does not depend on the sampling point");
    check::truth(!eye.open, "a point 300 ps late lies past the right edge");
}

CASE(swapped_edges) {
    Waveform strobe{{0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9}, {0, 0, 1, 1, 0, 0}};
    auto rising = crossings(strobe, 0.5, Edge::rising, 0, 5e-9);
    auto falling = crossings(strobe, 0.5, Edge::falling, 0, 5e-9);
    auto both = crossings(strobe, 0.5, Edge::both, 0, 5e-9);
    check::truth(rising.size() == 1 && falling.size() == 1 && both.size() == 2, "one edge of each kind");
    check::near(rising[0], 1.05e-9, 1e-15, "rising crossing");
    check::near(falling[0], 3.05e-9, 1e-15, "falling crossing");

    // the complement swaps the two
    Waveform complement = strobe;
    for (auto& value : complement.v) value = 1 - value;
    auto swapped = crossings(complement, 0.5, Edge::rising, 0, 5e-9);
    check::truth(swapped.size() == 1, "one rising edge of the complement");
    check::near(swapped[0], 3.05e-9, 1e-15, "rising crossing of the complement is the strobe's fall");
}

// a strobe that switches on from 0 V, toggles, and settles back at 0 V with a small ring
CASE(strobe_edges_with_hysteresis) {
    Waveform strobe{{0, 1e-9, 1.05e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9, 4e-9, 4.05e-9, 4.3e-9, 4.6e-9, 6e-9},
                    {0, 0, -0.4, -0.4, 0.4, 0.4, -0.4, -0.4, 0.02, -0.02, 0.01, 0}};
    auto edges = strobe_edges(strobe, 0.05, 0, 6e-9);
    check::truth(edges.size() == 2, "two real edges, no edge at switch-on or in the ring");
    check::near(edges[0], 2.05e-9, 1e-15, "first edge");
    check::near(edges[1], 3.05e-9, 1e-15, "second edge");
    check::throws([&] { strobe_edges(strobe, 0, 0, 6e-9); }, "zero hysteresis");
}

CASE(threshold_moves_crossing) {
    Waveform ramp{{0, 1e-9}, {0, 1}};
    check::near(crossings(ramp, 0.25, Edge::rising, 0, 1e-9).at(0), 0.25e-9, 1e-15, "quarter threshold");
    check::near(crossings(ramp, 0.75, Edge::rising, 0, 1e-9).at(0), 0.75e-9, 1e-15, "three-quarter threshold");
}

CASE(worst_of_both_orders) {
    Eye wide, narrow, shut;
    wide.width = 500e-12, wide.left_margin = 200e-12, wide.right_margin = 300e-12, wide.open = true;
    narrow.width = 400e-12, narrow.left_margin = 250e-12, narrow.right_margin = 150e-12, narrow.open = true;
    shut.width = 300e-12;
    for (const auto& result : {worst(wide, narrow), worst(narrow, wide)}) {
        check::near(result.width, 400e-12, 1e-15, "narrower width");
        check::near(result.left_margin, 200e-12, 1e-15, "smaller left margin");
        check::near(result.right_margin, 150e-12, 1e-15, "smaller right margin");
        check::truth(result.open, "both open");
    }
    check::truth(!worst(wide, shut).open && !worst(shut, wide).open, "a shut eye wins in either order");
}

// one bit with a smaller opening than the rest decides the eye, wherever it stands in the list
CASE(worst_bit_in_both_orders) {
    auto bits = pattern();
    Waveform wave = nrz(bits);
    auto list = samples(bits, 0);
    auto weak = std::find_if(list.begin(), list.end(), [](const Sample& sample) { return sample.bit; });
    double centre = weak->time;
    for (std::size_t i = 0; i < wave.t.size(); ++i)
        if (wave.t[i] > centre + 100e-12 && wave.t[i] < centre + ui / 2) wave.v[i] = 0.005;
    Eye forward = eye_width(wave, list, ui, margin);
    std::reverse(list.begin(), list.end());
    Eye backward = eye_width(wave, list, ui, margin);
    check::near(forward.right_margin, 100e-12, 1.5e-12, "weak bit limits the right margin");
    check::near(backward.right_margin, forward.right_margin, 1e-15, "same right margin in reverse order");
    check::near(backward.width, forward.width, 1e-15, "same width in reverse order");
}

CASE(good_file_reads) {
    Table table = read_wrdata(cases_folder + "/measure-good.txt");
    check::truth(table.names.size() == 3 && table.rows() == 4, "three columns, four rows");
    Waveform difference_wave = difference(table, "v(p)", "v(n)");
    check::near(difference_wave.at(1.5e-9), 0.1, 1e-12, "interpolated difference");
}

// Each garbled case must be there, so that a lost file does not pass as a refused one.
CASE(garbled_files_fail) {
    for (const char* name : {"measure-garbled-token.txt", "measure-short-row.txt", "measure-time-backwards.txt",
                             "measure-not-finite.txt", "measure-no-header.txt", "measure-empty.txt"}) {
        check::truth(std::ifstream(cases_folder + "/" + name).good(), std::string("case file ") + name + " is there");
        check::throws([&] { read_wrdata(cases_folder + "/" + name); }, std::string("reading ") + name);
    }
    check::truth(!std::ifstream(cases_folder + "/measure-missing.txt").good(), "measure-missing.txt is absent");
    check::throws([&] { read_wrdata(cases_folder + "/measure-missing.txt"); }, "reading a missing file");
}

CASE(missing_vector_fails) {
    Table table = read_wrdata(cases_folder + "/measure-good.txt");
    check::throws([&] { waveform(table, "v(absent)"); }, "a vector that was not written");
}

CASE(window_outside_waveform_fails) {
    auto bits = pattern();
    Waveform wave = nrz(bits);
    std::vector<Sample> late{{wave.stop(), true}};
    check::throws([&] { eye_width(wave, late, ui, margin); }, "a bit past the end");
    check::throws([&] { eye_width(wave, {}, ui, margin); }, "no bits");
    check::throws([&] { crossings(wave, 0, Edge::both, wave.start() - 1e-9, wave.stop()); }, "window before the start");
}

// One bit and three passing runs of phases, the longest in the middle: 205, 550 and 455 ps
CASE(longest_run_is_kept) {
    const double at = 2e-9;
    Waveform wave;
    for (double t = 0; t <= 4e-9; t += 1e-12) {
        double phase = t - at;
        bool notch = (phase > -420.5e-12 && phase < -399.5e-12) || (phase > 149.5e-12 && phase < 170.5e-12);
        wave.t.push_back(t);
        wave.v.push_back(notch ? -0.2 : 0.2);
    }
    Eye eye = eye_width(wave, {{at, true}}, ui, margin);
    check::near(eye.width, 550e-12, 2e-12, "the middle run is the longest");
    check::near(eye.centre, -125e-12, 2e-12, "centre of the middle run");
    check::truth(eye.open, "the sampling point lies in it");
    check::near(eye.left_margin, 400e-12, 2e-12, "left margin");
    check::near(eye.right_margin, 150e-12, 2e-12, "right margin");
}

// A waveform as ngspice writes it, with samples 20 ps apart, is read between its samples.
CASE(waveform_interpolates_between_samples) {
    Waveform ramp{{0, 20e-12, 40e-12}, {0, 0.2, 0.6}};
    check::near(ramp.at(5e-12), 0.05, 1e-12, "a quarter of the first step");
    check::near(ramp.at(30e-12), 0.4, 1e-12, "half of the second step");

    auto bits = pattern();
    Waveform fine = nrz(bits), coarse;
    for (std::size_t i = 0; i < fine.t.size(); i += 20) {
        coarse.t.push_back(fine.t[i]);
        coarse.v.push_back(fine.v[i]);
    }
    Eye eye = eye_width(coarse, samples(bits, 20e-12), ui, margin);
    check::near(eye.width, 515e-12, 1.5e-12, "the known eye from 20 ps samples");
}

// 5 mV on the right side is inside the 10 mV margin, for zeros as for ones
CASE(bits_inside_the_margin_fail) {
    Waveform low{{0, 4e-9}, {-0.005, -0.005}}, high{{0, 4e-9}, {0.005, 0.005}}, clear{{0, 4e-9}, {-0.015, -0.015}};
    Eye zero = eye_width(low, {{2e-9, false}}, ui, margin);
    check::near(zero.width, 0, 1e-15, "a zero at -5 mV closes the eye");
    check::truth(!zero.open, "no sampling point inside");
    Eye one = eye_width(high, {{2e-9, true}}, ui, margin);
    check::near(one.width, 0, 1e-15, "a one at +5 mV closes the eye");
    Eye passing = eye_width(clear, {{2e-9, false}}, ui, margin);
    check::near(passing.width, ui, 1e-15, "a zero at -15 mV passes at every phase");
}

// the strobe rings through zero on its way up, and the edge is its last crossing
CASE(ring_before_an_edge_keeps_the_last_crossing) {
    Waveform strobe{{0, 1e-9, 1.04e-9, 1.08e-9, 1.12e-9, 2e-9, 2.05e-9, 3e-9},
                    {-0.4, -0.4, 0.02, -0.02, 0.4, 0.4, -0.4, -0.4}};
    auto edges = strobe_edges(strobe, 0.05, 0, 3e-9);
    check::truth(edges.size() == 2, "two edges");
    check::near(edges[0], 1.08e-9 + 0.04e-9 * 0.02 / 0.42, 1e-15, "the rise at its last crossing");
    check::near(edges[1], 2.025e-9, 1e-15, "the fall");
}

int main(int argc, char** argv) { return check::main(argc, argv); }
