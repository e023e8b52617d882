#include "logicbench/analysis.hpp"

#include <algorithm>
#include <set>
#include <sstream>
#include <stdexcept>

namespace orgalow::logicbench {

std::vector<Run> pass_runs(const std::vector<bool>& pass) {
    std::vector<Run> runs;
    for (int code = 0; code < static_cast<int>(pass.size()); ++code) {
        if (!pass[code]) continue;
        if (!runs.empty() && runs.back().last == code - 1) runs.back().last = code;
        else runs.push_back({code, code});
    }
    return runs;
}

Run widest(const std::vector<Run>& runs) {
    Run best;
    for (const Run& run : runs)
        if (run.width() > best.width()) best = run;
    return best;
}

EndRuns end_runs(const std::vector<Run>& runs, int codes) {
    EndRuns ends;
    for (const Run& run : runs) {
        if (run.first == 0) ends.low = run.width();
        if (run.last == codes - 1) ends.high = run.width();
        if (run.first != 0 && run.last != codes - 1) ends.between = std::max(ends.between, run.width());
    }
    return ends;
}

Placement place(const std::vector<Run>& runs, int code) {
    for (const Run& run : runs)
        if (run.contains(code)) return {run, std::min(code - run.first, run.last - code)};
    return {};
}

std::array<ClipReplay, dq_count> replay_clipped_rule(const std::vector<model::TracePoint>& trace, const TrainingView& view) {
    constexpr int step_vref = 1, step_clip = 2, min_run = 8;
    std::array<ClipReplay, dq_count> replay;
    std::array<int, dq_count> centre{};
    bool centre_seen = false;
    std::vector<const model::TracePoint*> points;
    for (const auto& point : trace) {
        if (point.step == step_vref && !centre_seen) {
            centre = point.delay;
            centre_seen = true;
        }
        if (point.step == step_clip) points.push_back(&point);
    }

    // the Vref codes of the clipped-run step in the order the logic visits them
    std::set<int> outers;
    for (int i = 0; i < dq_count; ++i) {
        const Run& run = view.vref_run[i];
        replay[i].vref_run = run;
        replay[i].clipped = run.width() >= min_run && (run.first == 0 || run.last == 63);
        if (replay[i].clipped)
            for (int code = run.first; code <= run.last; ++code) outers.insert(code);
    }
    if (outers.empty()) return replay;
    if (!centre_seen) throw std::runtime_error("replay: the trace has no Vref sweep");
    const std::size_t block = 2 * view.window + 1;
    if (points.size() != outers.size() * block)
        throw std::runtime_error("replay: " + std::to_string(points.size()) + " points of the clipped-run step, expected " +
                                 std::to_string(outers.size() * block));

    std::size_t b = 0;
    for (int outer : outers) {
        const model::TracePoint* const* first = points.data() + b * block;
        for (int i = 0; i < dq_count; ++i) {
            if (!replay[i].clipped || !replay[i].vref_run.contains(outer)) continue;
            int best = 0, length = 0;
            for (std::size_t k = 0; k < block; ++k) {
                const model::TracePoint& point = *first[k];
                if (point.vref[i] != outer)
                    throw std::runtime_error("replay: DQ" + std::to_string(i) + " not at Vref " + std::to_string(outer) +
                                             " in its clipped-run sweep");
                int offset = centre[i] - view.window + static_cast<int>(k);
                bool pass = offset >= 0 && offset <= 127 && ((point.pass >> i) & 1);
                length = pass ? length + 1 : 0;
                best = std::max(best, length);
            }
            replay[i].widths.push_back(best);
        }
        ++b;
    }

    for (int i = 0; i < dq_count; ++i) {
        ClipReplay& r = replay[i];
        if (!r.clipped) continue;
        int best = -1, first = -1, last = -1;
        for (int k = 0; k < static_cast<int>(r.widths.size()); ++k) {
            if (r.widths[k] > best) best = r.widths[k], first = last = r.vref_run.first + k;
            else if (r.widths[k] == best) last = r.vref_run.first + k;
        }
        r.chosen = (first + last) / 2;
    }
    return replay;
}

WriteOnLine find_write(const std::vector<LineBit>& line, const std::vector<Word>& words) {
    WriteOnLine w;
    const int size = static_cast<int>(line.size()), length = 16 * static_cast<int>(words.size());
    for (int k = 0; k < size && w.bit0 < 0; ++k)
        if (line[k].oe_dq && line[k].dq[0]) w.bit0 = k;
    if (w.bit0 < 0) return w;

    for (int j = 0; j < length; ++j) {
        int k = w.bit0 + j;
        if (k >= size) {
            w.wrong_bits += length - j;
            break;
        }
        const LineBit& bit = line[k];
        const Word& word = words[j / 16];
        for (int i = 0; i < dq_count; ++i) w.wrong_bits += bit.dq[i] != ((word[i] >> (j % 16)) & 1);
        w.wrong_bits += bit.dqs != (j % 2 == 0);
        w.wrong_bits += !bit.oe_dq || !bit.oe_dqs;
    }

    int first_dq = -1, first_dqs = -1, last_dq = -1, last_dqs = -1, edges = 0;
    for (int k = 0; k < size; ++k) {
        if (line[k].oe_dq) {
            if (first_dq < 0) first_dq = k;
            last_dq = k;
        }
        if (line[k].oe_dqs) {
            if (first_dqs < 0) first_dqs = k;
            last_dqs = k;
            w.receiver_free += !line[k].receiver_held;
        }
        if (k > 0 && k <= w.bit0 && line[k].oe_dqs && line[k - 1].oe_dqs && line[k].dqs != line[k - 1].dqs) ++edges;
    }
    w.bit0_edge = edges - 1;
    int last_bit = w.bit0 + length - 1;
    w.lead_dq = w.bit0 - first_dq;
    w.lead_dqs = w.bit0 - first_dqs;
    w.tail_dq = last_dq - last_bit;
    w.tail_dqs = last_dqs - last_bit;
    w.strobe_ends_low = last_dqs > last_bit;
    for (int k = last_bit + 1; k <= last_dqs && k < size; ++k) w.strobe_ends_low = w.strobe_ends_low && line[k].dqs == 0;
    return w;
}

std::string WriteOnLine::text() const {
    std::ostringstream out;
    if (bit0 < 0) return "no burst on the line";
    out << "bit 0 on strobe edge " << bit0_edge << ", " << wrong_bits << " wrong bits, enables lead by " << lead_dq << " and "
        << lead_dqs << " UI and stay " << tail_dq << " and " << tail_dqs << " UI, strobe " << (strobe_ends_low ? "ends low" : "does not end low");
    if (receiver_free) out << ", " << receiver_free << " UI of our strobe with the DQS receiver free";
    return out.str();
}

int wrong_bits(unsigned got, std::uint16_t burst) {
    int wrong = 0;
    for (int j = 0; j < 16; ++j) wrong += ((got >> j) & 1) != ((burst >> j) & 1u);
    return wrong;
}

}  // namespace orgalow::logicbench
