#include "measure/eye.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace orgalow {

std::vector<double> crossings(const Waveform& signal, double threshold, Edge edge, double from, double to) {
    if (signal.t.size() < 2 || signal.t.size() != signal.v.size())
        throw std::runtime_error("crossings: the waveform is empty or ragged");
    if (from < signal.start() || to > signal.stop())
        throw std::runtime_error("crossings: the window lies outside the waveform");

    std::vector<double> times;
    for (std::size_t i = 1; i < signal.t.size(); ++i) {
        double t0 = signal.t[i - 1], t1 = signal.t[i];
        if (t1 < from || t0 > to) continue;
        double a = signal.v[i - 1] - threshold, b = signal.v[i] - threshold;
        bool up = a < 0 && b >= 0, down = a >= 0 && b < 0;
        if (!(up || down)) continue;
        if ((up && edge == Edge::falling) || (down && edge == Edge::rising)) continue;
        double time = t0 + (t1 - t0) * a / (a - b);
        if (time >= from && time <= to) times.push_back(time);
    }
    return times;
}

std::vector<double> strobe_edges(const Waveform& strobe, double hysteresis, double from, double to) {
    if (!(hysteresis > 0)) throw std::runtime_error("strobe_edges: the hysteresis must be positive");
    auto all = crossings(strobe, 0, Edge::both, from, to);
    std::vector<double> edges;
    int side = 0;
    std::size_t next = 0;
    double pending = 0;
    bool have_pending = false;
    for (std::size_t i = 0; i < strobe.t.size(); ++i) {
        double t = strobe.t[i];
        if (t < from) continue;
        if (t > to) break;
        while (next < all.size() && all[next] <= t) {
            pending = all[next++];
            have_pending = true;
        }
        int now = strobe.v[i] > hysteresis ? 1 : strobe.v[i] < -hysteresis ? -1 : 0;
        if (now == 0 || now == side) continue;
        if (side != 0) {
            if (!have_pending) throw std::runtime_error("strobe_edges: a change of side without a crossing");
            edges.push_back(pending);
        }
        side = now;
        have_pending = false;
    }
    return edges;
}

Eye eye_width(const Waveform& signal, const std::vector<Sample>& samples, double ui, double margin, double step) {
    if (samples.empty()) throw std::runtime_error("eye_width: no bits to compare");
    if (!(ui > 0) || !(step > 0) || step > ui / 16) throw std::runtime_error("eye_width: bad unit interval or step");
    for (const auto& sample : samples)
        if (sample.time - ui < signal.start() || sample.time + ui > signal.stop())
            throw std::runtime_error("eye_width: a bit's window lies outside the waveform");

    int half = static_cast<int>(std::lround(ui / step));
    std::vector<bool> pass(2 * half + 1);
    for (int k = -half; k <= half; ++k) {
        double phase = k * step;
        bool good = true;
        for (const auto& sample : samples) {
            double value = signal.at(sample.time + phase);
            if (sample.bit ? value < margin : value > -margin) {
                good = false;
                break;
            }
        }
        pass[k + half] = good;
    }

    Eye eye;
    int longest = -1;
    for (int k = 0; k < static_cast<int>(pass.size());) {
        if (!pass[k]) {
            ++k;
            continue;
        }
        int end = k;
        while (end + 1 < static_cast<int>(pass.size()) && pass[end + 1]) ++end;
        if (end - k > longest) {
            longest = end - k;
            eye.centre = (0.5 * (k + end) - half) * step;
        }
        if (k <= half && half <= end) {
            eye.open = true;
            eye.left_margin = (half - k) * step;
            eye.right_margin = (end - half) * step;
        }
        k = end + 1;
    }
    eye.width = longest > 0 ? std::min(longest * step, ui) : 0;
    return eye;
}

Eye worst(const Eye& first, const Eye& second) {
    Eye result;
    result.width = std::min(first.width, second.width);
    result.open = first.open && second.open;
    result.left_margin = result.open ? std::min(first.left_margin, second.left_margin) : 0;
    result.right_margin = result.open ? std::min(first.right_margin, second.right_margin) : 0;
    return result;
}

}  // namespace orgalow
