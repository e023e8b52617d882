#pragma once
#include <vector>

#include "measure/waveform.hpp"

namespace orgalow {

enum class Edge { rising, falling, both };

// Times at which the signal crosses the threshold in the given direction, inside [from, to],
// by linear interpolation between samples.
std::vector<double> crossings(const Waveform& signal, double threshold, Edge edge, double from, double to);

// Zero crossings of a differential strobe, each counted only once the signal has gone past
// +-hysteresis on the new side, so a pair that settles at 0 V gives no edge.
std::vector<double> strobe_edges(const Waveform& strobe, double hysteresis, double from, double to);

// One compared bit: its sampling instant and the value that was sent.
struct Sample {
    double time;
    bool bit;
};

struct Eye {
    double width = 0;         // seconds, at most one unit interval
    double left_margin = 0;   // from the sampling instant back to the eye's left edge
    double right_margin = 0;  // from the sampling instant on to the eye's right edge
    double centre = 0;        // middle of the longest run, from the sampling instant
    bool open = false;        // the sampling instant lies inside a passing run
};

// The eye as the longest run of phases, taken from each bit's own sampling instant over
// -ui..+ui, in which every bit is at least `margin` on its correct side of zero. The run is
// capped at one unit interval. The margins belong to the run that holds phase 0.
Eye eye_width(const Waveform& signal, const std::vector<Sample>& samples, double ui, double margin,
              double step = 0.5e-12);

// The narrower of two eyes, and its smaller margins on each side.
Eye worst(const Eye& first, const Eye& second);

}  // namespace orgalow
