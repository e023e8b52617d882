#include "channel/spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace orgalow {

namespace {

constexpr double pi = 3.14159265358979323846;

double sinc(double x) { return x == 0 ? 1 : std::sin(pi * x) / (pi * x); }

}  // namespace

void fft(std::vector<Complex>& data, bool inverse) {
    std::size_t n = data.size();
    if (n < 2 || (n & (n - 1)) != 0) throw std::runtime_error("fft: length must be a power of two");

    // bit reversal
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }

    // butterflies
    for (std::size_t length = 2; length <= n; length <<= 1) {
        double angle = (inverse ? 2 : -2) * pi / double(length);
        Complex turn(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += length) {
            Complex w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                Complex even = data[start + k], odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= turn;
            }
        }
    }
}

double Pulse::value(double time) const {
    double top = delay + rise, fall = delay + width, end = delay + width + rise;
    if (time <= delay || time >= end) return 0;
    if (time < top) return (time - delay) / rise;
    if (time <= fall) return 1;
    return (end - time) / rise;
}

// A 50 % width box convolved with a box of one rise time
Complex Pulse::spectrum(double frequency) const {
    double centre = delay + (rise + width) / 2;
    return width * sinc(frequency * width) * sinc(frequency * rise) * std::polar(1.0, -2 * pi * frequency * centre);
}

std::string Pulse::spice() const {
    char text[128];
    std::snprintf(text, sizeof text, "PULSE(0 1 %gp %gp %gp %gp 1)", delay * 1e12, rise * 1e12, rise * 1e12,
                  (width - rise) * 1e12);
    return text;
}

Complex Response::at(double f) const {
    double index = std::round(f / step());
    if (index < 0 || index >= double(frequency.size()) || std::fabs(frequency[std::size_t(index)] - f) > 1e-6 * step())
        throw std::runtime_error("no point at " + std::to_string(f) + " Hz in the response grid");
    return value[std::size_t(index)];
}

Response read_response(const Table& table, const std::string& name) {
    if (table.names.empty() || table.names[0] != "frequency")
        throw std::runtime_error("response table does not start with frequency");
    const auto& real = table.column("real(" + name + ")");
    const auto& imag = table.column("imag(" + name + ")");
    Response response;
    response.frequency = table.columns[0];
    if (response.frequency.size() < 3) throw std::runtime_error("response has fewer than three points");
    double step = response.frequency[1] - response.frequency[0];
    if (response.frequency[0] != 0 || step <= 0) throw std::runtime_error("response grid must start at 0 Hz and rise");
    for (std::size_t k = 0; k < response.frequency.size(); ++k) {
        if (std::fabs(response.frequency[k] - double(k) * step) > 1e-6 * step)
            throw std::runtime_error("response grid is not uniform at point " + std::to_string(k));
        response.value.emplace_back(real[k], imag[k]);
    }
    return response;
}

Waveform pulse_response(const Response& response, const Pulse& pulse, std::size_t size) {
    std::size_t points = response.frequency.size();
    if (2 * points > size) throw std::runtime_error("pulse_response: too few points for the sweep");
    std::vector<Complex> data(size, 0.0);
    for (std::size_t k = 0; k < points; ++k) {
        data[k] = response.value[k] * pulse.spectrum(response.frequency[k]);
        if (k > 0) data[size - k] = std::conj(data[k]);
    }
    fft(data, true);

    double step = response.step();
    Waveform wave;
    for (std::size_t i = 0; i < size; ++i) {
        wave.t.push_back(double(i) / (double(size) * step));
        wave.v.push_back(step * data[i].real());
    }
    return wave;
}

Comparison compare(const Waveform& transient, const Waveform& reference, double start, double stop) {
    if (transient.t.empty() || reference.t.empty()) throw std::runtime_error("compare: empty waveform");
    if (transient.start() > start || transient.stop() < stop || reference.start() > start || reference.stop() < stop)
        throw std::runtime_error("compare: a waveform does not cover the window");

    Comparison result;
    for (std::size_t i = 0; i < transient.t.size(); ++i)
        if (transient.t[i] >= start && transient.t[i] <= stop) result.peak = std::max(result.peak, std::fabs(transient.v[i]));
    if (result.peak <= 0) throw std::runtime_error("compare: the transient is zero in the window");

    std::size_t counted = 0;
    for (std::size_t i = 0; i < transient.t.size(); ++i) {
        double t = transient.t[i];
        if (t < start || t > stop) continue;
        ++counted;
        double difference = std::fabs(transient.v[i] - reference.at(t));
        if (difference > result.worst) {
            result.worst = difference;
            result.at = t;
        }
    }
    if (counted < 2) throw std::runtime_error("compare: fewer than two transient points in the window");
    return result;
}

double rising_crossing(const Waveform& wave, double level, double start) {
    for (std::size_t i = 1; i < wave.t.size(); ++i) {
        if (wave.t[i] < start) continue;
        if (wave.v[i - 1] < level && wave.v[i] >= level)
            return wave.t[i - 1] + (level - wave.v[i - 1]) * (wave.t[i] - wave.t[i - 1]) / (wave.v[i] - wave.v[i - 1]);
    }
    throw std::runtime_error("the waveform never rises through " + std::to_string(level));
}

}  // namespace orgalow
