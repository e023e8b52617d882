#include "measure/bathtub.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace orgalow {

Bathtub bathtub(const Waveform& signal, const std::vector<Sample>& samples, double ui, double noise_rms,
                double jitter_rms, double target, double step) {
    if (samples.empty()) throw std::runtime_error("bathtub: no bits to judge");
    if (!(ui > 0) || !(step > 0) || step > ui / 16) throw std::runtime_error("bathtub: bad unit interval or step");
    if (!(noise_rms > 0) || !std::isfinite(noise_rms)) throw std::runtime_error("bathtub: the noise must be positive");
    if (!(jitter_rms >= 0) || !std::isfinite(jitter_rms)) throw std::runtime_error("bathtub: the jitter must not be negative");
    if (!(target > 0 && target < 1)) throw std::runtime_error("bathtub: the target rate must lie between 0 and 1");
    if (signal.t.size() < 2 || signal.t.size() != signal.v.size()) throw std::runtime_error("bathtub: empty or ragged waveform");

    int half = static_cast<int>(std::lround(ui / step));
    int reach = static_cast<int>(std::ceil(8 * jitter_rms / step));
    for (const auto& sample : samples)
        if (sample.time - (half + reach) * step < signal.start() || sample.time + (half + reach) * step > signal.stop())
            throw std::runtime_error("bathtub: a bit's window lies outside the waveform");

    // noise alone, averaged over the bits, on phases widened by the jitter's reach
    int span = half + reach;
    std::vector<double> noisy(2 * span + 1, 0.0);
    for (const auto& sample : samples)
        for (int k = -span; k <= span; ++k) {
            double value = signal.at(sample.time + k * step);
            if (!std::isfinite(value)) throw std::runtime_error("bathtub: the waveform holds a value that is not finite");
            double margin = sample.bit ? value : -value;
            noisy[k + span] += 0.5 * std::erfc(margin / (noise_rms * std::sqrt(2.0)));
        }
    for (double& rate : noisy) rate /= samples.size();

    // jitter: weights of the Gaussian over whole steps, from its cumulative distribution
    std::vector<double> weight(2 * reach + 1, 1.0);
    if (reach > 0) {
        double total = 0;
        for (int j = -reach; j <= reach; ++j) {
            double a = (j - 0.5) * step / (jitter_rms * std::sqrt(2.0)), b = (j + 0.5) * step / (jitter_rms * std::sqrt(2.0));
            weight[j + reach] = 0.5 * (std::erf(b) - std::erf(a));
            total += weight[j + reach];
        }
        for (double& w : weight) w /= total;
    }

    Bathtub tub;
    for (int k = -half; k <= half; ++k) {
        double rate = 0;
        for (int j = -reach; j <= reach; ++j) rate += weight[j + reach] * noisy[k + j + span];
        tub.phase.push_back(k * step);
        tub.error_rate.push_back(rate);
        tub.best_rate = std::min(tub.best_rate, rate);
    }

    int longest = -1;
    for (int k = 0; k < static_cast<int>(tub.error_rate.size());) {
        if (tub.error_rate[k] > target) {
            ++k;
            continue;
        }
        int end = k;
        while (end + 1 < static_cast<int>(tub.error_rate.size()) && tub.error_rate[end + 1] <= target) ++end;
        if (end - k > longest) {
            longest = end - k;
            tub.centre = (0.5 * (k + end) - half) * step;
        }
        k = end + 1;
    }
    tub.width = longest > 0 ? std::min(longest * step, ui) : 0;
    return tub;
}

const Bathtub& worst(const Bathtub& first, const Bathtub& second) { return second.width < first.width ? second : first; }

}  // namespace orgalow
