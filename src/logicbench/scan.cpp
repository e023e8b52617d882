#include "logicbench/scan.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

#include "logicbench/dram.hpp"

namespace orgalow::logicbench {

namespace {

// The sampler's view at a clock crossing: the output averaged over its aperture, less its offset.
double decision_value(const model::ReadPath& path, int dq, double clock) {
    const auto& out = path.output(dq);
    double centre = clock + path.parameters().aperture_middle, half = path.aperture_window() / 2, sum = 0;
    for (int k = 0; k < 5; ++k) {
        double x = (centre - half + (k + 0.5) * 2 * half / 5) / path.dt();
        long j = static_cast<long>(std::floor(x));
        if (j < 0 || j + 1 >= static_cast<long>(out.size())) throw std::runtime_error("scan: a decision outside the run");
        sum += out[j] + (out[j + 1] - out[j]) * (x - j);
    }
    return sum / 5 - path.parameters().sampler_offset;
}

}  // namespace

CodeScan scan_delay_codes(const model::ReadPath& base, unsigned dead, const TrainedCodes& codes, int reads) {
    const model::Parameters& p = base.parameters();
    model::ReadPath path = base;
    path.keep_history(true);
    for (int i = 0; i < dq_count; ++i) {
        path.set_dqs_delay(i, codes.delay[i]);
        path.set_vref(i, codes.vref[i]);
        path.set_fd(i, codes.fd[i]);
    }
    Dram dram(&path);
    dram.set_dead(dead);
    const double spacing = 40 * path.ui();
    for (int r = 0; r < reads; ++r) {
        path.advance(r * spacing);
        dram.command(r * spacing);
    }
    path.advance(reads * spacing + 60e-9);

    // the strobe edges of each burst, in order
    const auto& bursts = path.bursts();
    std::vector<std::vector<model::ReadPath::StrobeEdge>> edges(bursts.size());
    for (const auto& edge : path.strobe_history())
        for (std::size_t b = 0; b < bursts.size(); ++b)
            if (edge.time > bursts[b].preamble - path.ui() && edge.time < bursts[b].preamble + 24 * path.ui()) edges[b].push_back(edge);

    CodeScan scan;
    for (int dq = 0; dq < dq_count; ++dq) {
        scan.pass[dq].assign(128, false);
        if ((dead >> dq) & 1) continue;
        for (int code = 0; code < 128; ++code) {
            int count = 0;
            bool good = true;
            for (std::size_t b = 0; b < bursts.size(); ++b) {
                auto clock = [&](int e) {
                    const auto& edge = edges[b][e];
                    return edge.time + (edge.rising ? p.strobe_rise[code] : p.strobe_fall[code]);
                };
                // Which slot an edge takes follows from its count in the burst, as in deser4. The
                // count's offset comes from the edges in the middle of the burst, so an edge at
                // either end that is early or late against the timing plan is still judged
                // against the bit that the logic will take from it.
                std::map<int, int> votes;
                int size = static_cast<int>(edges[b].size());
                for (int e = 2; e + 2 < size; ++e) {
                    int slot = path.slot_at(dq, clock(e) + p.aperture_middle, nullptr);
                    if (slot >= 0) ++votes[slot - e];
                }
                if (votes.empty()) {
                    good = false;
                    continue;
                }
                int offset = std::max_element(votes.begin(), votes.end(), [](const auto& a, const auto& c) {
                                 return a.second < c.second;
                             })->first;
                for (int e = 0; e < size; ++e) {
                    int slot = e + offset;
                    if (slot < 0 || slot >= bursts[b].slots) continue;
                    bool bit = bursts[b].bits[dq + 1][slot];
                    double value = decision_value(path, dq, clock(e));
                    ++count;
                    if (bit ? value < eye_margin : value > -eye_margin) good = false;
                }
            }
            scan.bits[dq] = count;
            scan.pass[dq][code] = good && count == 16 * reads;
        }
    }
    return scan;
}

}  // namespace orgalow::logicbench
