#pragma once
#include <vector>

#include "measure/eye.hpp"
#include "measure/waveform.hpp"

namespace orgalow {

// Estimated error rate against the sampling phase, from the simulated bits with Gaussian
// voltage noise at the compared node and Gaussian jitter on the sampling instants.
struct Bathtub {
    std::vector<double> phase;       // seconds from each bit's own sampling instant
    std::vector<double> error_rate;  // mean over the bits at that phase
    double width = 0;                // longest run at or below the target rate, at most one UI
    double centre = 0;               // middle of that run
    double best_rate = 1;            // lowest rate over the phases
};

// Each bit at phase p errs with probability Q(m / noise_rms), m being its value on the correct
// side of zero at its instant plus p; that is averaged over the bits and convolved with the
// jitter's Gaussian. Phases run from -ui to +ui in `step`.
Bathtub bathtub(const Waveform& signal, const std::vector<Sample>& samples, double ui, double noise_rms,
                double jitter_rms, double target, double step = 0.5e-12);

// The narrower of two bathtubs.
const Bathtub& worst(const Bathtub& first, const Bathtub& second);

}  // namespace orgalow
