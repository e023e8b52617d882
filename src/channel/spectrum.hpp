#pragma once
#include <complex>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace orgalow {

using Complex = std::complex<double>;

// In place, length a power of two. The inverse carries no 1/N.
void fft(std::vector<Complex>& data, bool inverse);

// Trapezoid from 0 to 1 V as SPICE PULSE draws it: linear edges of length rise, width taken at 50 %
struct Pulse {
    double delay;
    double rise;
    double width;

    double value(double time) const;
    Complex spectrum(double frequency) const;
    std::string spice() const;
    double middle_of_rise() const { return delay + rise / 2; }
};

// A transfer function on a uniform grid from 0 Hz
struct Response {
    std::vector<double> frequency;
    std::vector<Complex> value;

    double step() const { return frequency[1] - frequency[0]; }
    Complex at(double f) const;  // exact grid point only
};

// Columns frequency, real(NAME) and imag(NAME) of an ngspice wrdata file. Throws on a missing or
// garbled file and on a grid that does not start at 0 Hz or is not uniform.
Response read_response(const Table& table, const std::string& name);

// Inverse FFT of response times the pulse spectrum, zero padded to size points
Waveform pulse_response(const Response& response, const Pulse& pulse, std::size_t size);

struct Comparison {
    double worst = 0;     // largest |transient - reference| on the reference's time points
    double at = 0;        // where it is
    double peak = 0;      // largest |transient|
    double percent() const { return 100 * worst / peak; }
};

Comparison compare(const Waveform& transient, const Waveform& reference, double start, double stop);

// First time after start at which the waveform rises through level; throws when it never does
double rising_crossing(const Waveform& wave, double level, double start);

}  // namespace orgalow
