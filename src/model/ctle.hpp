#pragma once
#include <complex>
#include <vector>

#include "model/parameters.hpp"

namespace orgalow::model {

// Fits gain, one zero and a second-order denominator to the magnitude of an AC run, then an
// excess delay to the phase that the rational part leaves.
Ctle fit_ctle(const std::vector<double>& hertz, const std::vector<double>& real, const std::vector<double>& imag);

std::complex<double> ctle_response(const Ctle& ctle, double hertz);

// The pad response as seen at the CTLE output, on the same fine grid, `length` long before
// its exponential tail takes over.
Response filter(const Response& pad, const Ctle& ctle, double length);

// Rms gain of the CTLE over 0 to `band` hertz, for noise that is white at its input.
double noise_gain(const Ctle& ctle, double band);

}  // namespace orgalow::model
